// Cases of the logic bench, each printing PASS or FAIL with its reason
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "Vdatring_ctrl.h"
#include "bench.h"
#include "loop_params.h"
#include "verilated.h"

namespace {

// Register addresses
constexpr int kMode = 0;
constexpr int kNdiv = 1;
constexpr int kBandRegister = 2;
constexpr int kTrimRegister = 3;
constexpr int kBandNow = 5;
constexpr int kTrimNow = 6;
constexpr int kCount = 7;
constexpr int kTableIndex = 8;
constexpr int kTableData = 9;

constexpr int kModeLock = 0;
constexpr int kModeHold = 1;
constexpr int kModeBypass = 2;
constexpr int kModePowerDown = 3;
constexpr int kResetNdiv = 2;

// Cycle limits
constexpr int kResetCycles = 4;
constexpr int kLockLimit = 3000;
constexpr int kHoldLockCycles = 2000;
constexpr int kSettleCycles = 500;
constexpr int kAcquireTimeout = 1024;
constexpr int kReacquireLimit = kAcquireTimeout + 64;
constexpr int kApertureWindows = 10000;
constexpr int kWindowCycleLimit = 100;
// datring_ctrl's START_CYCLES, which tests/test_logic_bench.py holds to the RTL
constexpr int kStartCycles = 128;
constexpr int kLongCount = 64;
constexpr int kStopTimeout = 16;
constexpr int kDeadRingCycles = 3000;
constexpr int kSlowRingCycles = 6000;

constexpr int kRatios[3] = {12, 14, 16};

double targetHz(int ndiv) { return kRatios[ndiv] * kReferenceHz; }

// Band whose frequency at the preset voltage is nearest the target, the lower one on a tie
int nearestBand(const LoopModel& model, double target) {
  int best = 0;
  for (int band = 1; band < kBands; ++band) {
    if (std::fabs(model.frequency(band, kPresetVoltage, 0) - target) <
        std::fabs(model.frequency(best, kPresetVoltage, 0) - target))
      best = band;
  }
  return best;
}

std::string text(const char* format, ...) __attribute__((format(printf, 1, 2)));
std::string text(const char* format, ...) {
  char buffer[512];
  va_list arguments;
  va_start(arguments, format);
  vsnprintf(buffer, sizeof buffer, format, arguments);
  va_end(arguments);
  return buffer;
}

class Case {
 public:
  Case(const char* name, Vdatring_ctrl& design, std::vector<Crossing>& crossings, uint64_t seed)
      : name_(name), bench_(design, crossings, seed) {}

  void check(bool good, const std::string& problem) {
    if (!good) problems_.push_back(problem);
  }
  void note(const std::string& fact) { notes_.push_back(fact); }
  void figure(const std::string& name, double value) { figures_.push_back({name, value}); }

  // Runs until locked rises; false after the limit
  bool lock(int limit) {
    bench_.run(limit, [this] { return bench_.outputs().locked; });
    return bench_.outputs().locked;
  }

  double microseconds(int64_t picoseconds) const { return picoseconds * 1e-6; }

  // Band, trim, complement and count of a loop in lock
  void checkLocked(int band, int trim) {
    const Outputs& out = bench_.outputs();
    check(out.band == band, text("band %d, expected %d", out.band, band));
    check(out.trim == trim, text("trim %d, expected %d", out.trim, trim));
    check(out.bandComplement == (~out.band & 0xf), text("band_b %d against band %d", out.bandComplement, out.band));
    check(!out.calFail, "cal_fail high in lock");
    check(bench_.read(kBandNow) == out.band, "band_now does not read the band driven");
    check(bench_.read(kTrimNow) == out.trim, "trim_now does not read the trim driven");
    int count = bench_.read(kCount);
    check(std::abs(count - 64) <= 1, text("count register %d in lock", count));
  }

  // No search: no preset, no searching state, band and trim kept
  void checkNoSearch(const Watch& watch) {
    check(watch.presetRises == 0, "preset rose");
    check(!watch.searched, "the status register showed a search");
    check(watch.bandChanges == 0, text("band changed %d times", watch.bandChanges));
    check(watch.trimChanges == 0, text("trim changed %d times", watch.trimChanges));
  }

  bool finish() {
    bool pass = problems_.empty();
    std::string reason;
    for (const std::string& problem : problems_) reason += (reason.empty() ? "" : ", ") + problem;
    for (const std::string& fact : notes_) reason += (reason.empty() ? "" : ", ") + fact;
    for (const auto& [figureName, value] : figures_) std::printf("figure %s = %.6g\n", figureName.c_str(), value);
    std::printf("case %s: %s%s%s\n", name_.c_str(), pass ? "PASS" : "FAIL", reason.empty() ? "" : " ",
                reason.c_str());
    std::fflush(stdout);
    return pass;
  }

  Bench& bench() { return bench_; }
  LoopModel& model() { return bench_.model(); }

 private:
  std::string name_;
  Bench bench_;
  std::vector<std::string> problems_;
  std::vector<std::string> notes_;
  std::vector<std::pair<std::string, double>> figures_;
};

using Run = std::function<void(Case&)>;

// Reset release, ndiv written in the first cycle unless it is the reset value
void start(Case& c, int ndiv) {
  c.bench().reset(kResetCycles);
  if (ndiv != kResetNdiv) c.bench().write(kNdiv, ndiv);
}

// Lock from reset on the band nearest the target, then stay locked
void normalLock(Case& c, int ndiv) {
  int expected = nearestBand(c.model(), targetHz(ndiv));
  start(c, ndiv);
  if (!c.lock(kLockLimit)) {
    c.check(false, text("locked did not rise within %d cycles", kLockLimit));
    return;
  }
  double lockTime = c.microseconds(c.bench().watch().firstRiseTime - c.bench().releaseTime());
  c.checkLocked(expected, kTrim[ndiv][expected]);
  c.check(c.bench().outputs().ndiv == ndiv, text("ndiv output %d", c.bench().outputs().ndiv));
  c.bench().watch() = Watch{};
  c.bench().run(kHoldLockCycles);
  c.check(c.bench().watch().lockFalls == 0, text("locked fell within %d cycles of lock", kHoldLockCycles));
  c.note(text("band %d, lock %.3f us from reset release", c.bench().outputs().band, lockTime));
  c.figure(text("lock_time_n%d_us", kRatios[ndiv]), lockTime);
}

// Lock at N = 16 on the band nearest the target, for the cases that start in lock
bool lockAt16(Case& c) {
  start(c, kResetNdiv);
  if (!c.lock(kLockLimit)) {
    c.check(false, text("no lock within %d cycles to start from", kLockLimit));
    return false;
  }
  c.bench().watch() = Watch{};
  c.bench().run(kSettleCycles);
  c.check(c.bench().watch().lockFalls == 0, text("locked fell within %d cycles of lock", kSettleCycles));
  return c.bench().watch().lockFalls == 0;
}

void tie(Case& c) {
  // An affine map of the table puts bands 5 and 6 at 62 and 66 counts of 64 at the preset voltage
  constexpr int kLower = 5;
  double target = targetHz(kResetNdiv);
  double lower = c.model().tableFrequency(kLower, kPresetVoltage);
  double upper = c.model().tableFrequency(kLower + 1, kPresetVoltage);
  double scale = (target * 66 / 64 - target * 62 / 64) / (upper - lower);
  c.model().scaleTable(scale, target * 62 / 64 - scale * lower);
  c.note(text("table times %.4f plus %.1f MHz", scale, (target * 62 / 64 - scale * lower) * 1e-6));

  start(c, kResetNdiv);
  if (!c.lock(kLockLimit)) c.check(false, text("locked did not rise within %d cycles", kLockLimit));
  c.check(c.bench().outputs().band == kLower,
          text("kept band %d, expected the lower band %d of the tie", c.bench().outputs().band, kLower));
  c.check(!c.bench().outputs().calFail, "cal_fail high");
}

// Table scaled so that one end band runs at `counts` of 64 at the preset voltage
void endBand(Case& c, int ndiv, int band, int counts) {
  double target = targetHz(ndiv);
  double scale = target * counts / 64 / c.model().tableFrequency(band, kPresetVoltage);
  c.model().scaleTable(scale, 0);
  c.note(text("table times %.4f at N = %d", scale, kRatios[ndiv]));
  int expected = nearestBand(c.model(), target);
  c.check(expected == band, text("scaled table puts band %d nearest", expected));

  start(c, ndiv);
  if (!c.lock(kLockLimit)) {
    c.check(false, text("locked did not rise within %d cycles", kLockLimit));
    return;
  }
  c.checkLocked(band, kTrim[ndiv][band]);
}

void calibrationFail(Case& c) {
  // Table scaled so that band 15 runs at 0.95 of the target even with vctrl at the upper rail
  double target = targetHz(kResetNdiv);
  double scale = 0.95 * target / c.model().tableFrequency(kBands - 1, kVdd);
  c.model().scaleTable(scale, 0);
  c.note(text("table times %.4f, band 15 at %.1f%% of the target at the preset voltage", scale,
              100 * c.model().frequency(kBands - 1, kPresetVoltage, 0) / target));
  start(c, kResetNdiv);

  // first load ends the search
  c.bench().run(kLockLimit, [&c] { return c.bench().outputs().pumpEnable; });
  const Outputs& out = c.bench().outputs();
  c.check(out.pumpEnable, "the search did not end");
  c.check(out.calFail, "cal_fail low after the search");
  c.check(out.band == kBands - 1, text("kept band %d, expected %d", out.band, kBands - 1));

  // acquisition times out and searches again
  c.bench().run(2 * kLockLimit);
  Watch& watch = c.bench().watch();
  c.check(watch.lockRises == 0, "locked rose");
  c.check(out.calFail, "cal_fail low at the end");
  c.check(watch.presetRises >= 1, "no new search after the acquisition timeout");
}

void pumpDisabled(Case& c) {
  // The pump gives no current, and the table is scaled so the nearest band runs 1% fast at the preset
  double target = targetHz(kResetNdiv);
  int band = nearestBand(c.model(), target);
  c.model().scaleTable(1.01 * target / c.model().tableFrequency(band, kPresetVoltage), 0);
  c.model().setPumpGain(0);
  start(c, kResetNdiv);
  c.bench().run(3 * kLockLimit);
  Watch& watch = c.bench().watch();
  c.check(watch.pumpEnabled, "acquisition never started");
  c.check(watch.lockRises == 0, text("locked rose at cycle %lld", static_cast<long long>(watch.firstRise)));
}

// locked must fall within one beat of a frequency error
void checkFallWithinBeat(Case& c, const Watch& watch, int beat) {
  c.check(watch.firstFall >= 0 && watch.firstFall <= beat,
          watch.firstFall < 0 ? text("locked did not fall within %d cycles", 2 * beat)
                              : text("locked fell after %lld cycles, beyond one beat of %d",
                                     static_cast<long long>(watch.firstFall), beat));
  if (watch.firstFall >= 0) c.note(text("locked fell after %lld cycles", static_cast<long long>(watch.firstFall)));
}

void railed(Case& c) {
  if (!lockAt16(c)) return;

  // vctrl pinned at the upper rail, the table scaled so the ring runs 0.5% slow there
  int band = c.bench().outputs().band;
  double target = targetHz(kResetNdiv);
  c.model().scaleTable(0.995 * target / c.model().tableFrequency(band, kVdd), 0);
  c.model().pin(kVdd);
  constexpr int kBeat = 200;
  c.bench().watch() = Watch{};
  c.bench().run(2 * kBeat, [&c] { return !c.bench().outputs().locked; });
  Watch& watch = c.bench().watch();
  checkFallWithinBeat(c, watch, kBeat);
  c.bench().run(kBeat);
  c.check(watch.presetRises >= 1 && watch.searched, "no new search after the loss of lock");
}

void holdError(Case& c) {
  if (!lockAt16(c)) return;
  c.bench().write(kMode, kModeHold);
  c.bench().watch() = Watch{};
  c.bench().run(100);
  c.check(c.bench().watch().lockFalls == 0, "locked fell in hold with no frequency error");

  // the ring 0.65% slow from here on
  constexpr int kBeat = 154;
  c.model().drift(c.bench().now(), c.bench().now(), 1 - 0.0065);
  c.bench().watch() = Watch{};
  c.bench().run(2 * kBeat);
  Watch& watch = c.bench().watch();
  checkFallWithinBeat(c, watch, kBeat);
  c.checkNoSearch(watch);
  c.check(!watch.pumpEnabled, "cp_en rose in hold");
}

void holdDrift(Case& c) {
  if (!lockAt16(c)) return;
  int band = c.bench().outputs().band;
  int trim = c.bench().outputs().trim;
  c.bench().write(kMode, kModeHold);

  // 0.65% slower over 10 us of hold, and kept so
  constexpr int kHoldCycles = 2500;
  double start = c.bench().now();
  c.model().drift(start, start + kHoldCycles * c.bench().referencePeriod(), 1 - 0.0065);
  c.bench().watch() = Watch{};
  c.bench().run(kHoldCycles);
  c.check(c.bench().watch().lockFalls >= 1, "locked did not fall during the drift in hold");
  c.checkNoSearch(c.bench().watch());

  c.bench().watch() = Watch{};
  c.bench().write(kMode, kModeLock);
  c.check(!c.bench().outputs().locked, "locked high on leaving hold");
  if (!c.lock(kReacquireLimit)) c.check(false, text("no reacquisition within %d cycles", kReacquireLimit));
  Watch& watch = c.bench().watch();
  c.checkNoSearch(watch);
  c.check(c.bench().outputs().band == band && c.bench().outputs().trim == trim, "codes not the frozen ones");
  if (watch.firstRise >= 0)
    c.note(text("reacquired after %lld cycles", static_cast<long long>(watch.firstRise)));
}

void bypassSlip(Case& c) {
  double target = targetHz(kResetNdiv);
  int band = nearestBand(c.model(), target);
  int trim = kTrim[kResetNdiv][band] == 20 ? 12 : 20;
  c.bench().reset(kResetCycles);
  c.bench().write(kBandRegister, band);
  c.bench().write(kTrimRegister, trim);
  c.bench().write(kMode, kModeBypass);
  if (!c.lock(kLockLimit)) {
    c.check(false, text("no lock in bypass within %d cycles", kLockLimit));
    return;
  }
  c.check(!c.bench().watch().searched, "bypass searched");
  c.checkLocked(band, trim);
  c.bench().run(kSettleCycles);

  // the ring jumps 0.4 of an fb period ahead
  c.model().jump(0.4 * c.model().ratio());
  c.bench().watch() = Watch{};
  c.bench().run(kReacquireLimit, [&c] { return c.bench().watch().lockRises > 0; });
  Watch& watch = c.bench().watch();
  c.check(watch.firstFall >= 0 && watch.firstFall <= 4, "locked did not fall within 4 cycles of the slip");
  c.check(watch.lockRises >= 1, text("no reacquisition within %d cycles", kReacquireLimit));
  c.checkNoSearch(watch);
  if (watch.firstRise >= 0)
    c.note(text("reacquired after %lld cycles", static_cast<long long>(watch.firstRise)));
}

void ndivChange(Case& c) {
  if (!lockAt16(c)) return;
  constexpr int kNew = 1;
  int expected = nearestBand(c.model(), targetHz(kNew));
  c.bench().watch() = Watch{};
  c.bench().write(kNdiv, kNew);
  c.bench().run(1);
  Watch& watch = c.bench().watch();
  c.check(watch.firstFall >= 0 && watch.firstFall <= 2, "locked did not fall at the ndiv write");
  c.check(watch.firstPreset >= 0 && watch.firstPreset <= 2, "the sequence did not restart at the ndiv write");
  c.check(c.bench().outputs().ndiv == kNew, text("ndiv output %d", c.bench().outputs().ndiv));
  int64_t written = c.bench().now();
  if (!c.lock(kLockLimit)) {
    c.check(false, text("no lock at N = 14 within %d cycles", kLockLimit));
    return;
  }
  c.checkLocked(expected, kTrim[kNew][expected]);
  c.note(text("relock at N = 14 on band %d after %.3f us", expected,
              c.microseconds(c.bench().watch().firstRiseTime - written)));
}

void powerDown(Case& c) {
  if (!lockAt16(c)) return;
  int band = c.bench().outputs().band;
  c.bench().write(kBandRegister, 3);
  c.bench().write(kTrimRegister, 7);
  c.bench().write(kTableIndex, 5);
  c.bench().write(kTableData, 9);
  c.check(c.bench().outputs().locked, "a register write broke lock");

  c.bench().write(kMode, kModePowerDown);
  c.bench().run(1);
  const Outputs& out = c.bench().outputs();
  c.check(out.powerDown && !out.pumpEnable && out.preset && !out.locked,
          text("outputs pd %d cp_en %d preset %d locked %d in power-down", out.powerDown, out.pumpEnable,
               out.preset, out.locked));
  c.bench().watch() = Watch{};
  c.bench().run(200);
  Watch& watch = c.bench().watch();
  c.check(watch.feedbackEdges == 0, "fb ran in power-down");
  c.check(watch.lockRises == 0 && !watch.pumpEnabled, "locked or cp_en rose in power-down");
  c.check(c.bench().read(kMode) == kModePowerDown, "mode register lost");
  c.check(c.bench().read(kNdiv) == kResetNdiv, "ndiv register lost");
  c.check(c.bench().read(kBandRegister) == 3, "band_reg lost");
  c.check(c.bench().read(kTrimRegister) == 7, "trim_reg lost");
  c.check(c.bench().read(kTableIndex) == 5, "table_index lost");
  c.check(c.bench().read(kTableData) == 9, "table entry lost");

  c.bench().watch() = Watch{};
  c.bench().write(kMode, kModeLock);
  if (!c.lock(kLockLimit)) {
    c.check(false, text("no lock after power-down within %d cycles", kLockLimit));
    return;
  }
  c.check(c.bench().watch().searched, "no search after power-down");
  c.checkLocked(band, kTrim[kResetNdiv][band]);
  c.note(text("relock after %.3f us", c.microseconds(c.bench().watch().firstRise * c.bench().referencePeriod())));
}

// fb and slip reach the controller `offset` ps after the PFD's fb (early when negative)
void aperture(Case& c, int offset) {
  c.bench().setDelays(offset > 0 ? offset : 0, offset < 0 ? -offset : 0);
  if (!lockAt16(c)) return;
  uint64_t windows = 0;
  uint64_t randomised = 0;
  const Crossing* enable = nullptr;
  for (const Crossing& crossing : c.bench().crossings()) {
    if (crossing.name == "u_enable_capture") enable = &crossing;
    randomised += crossing.randomised;
  }
  uint64_t first = enable->rises;
  c.bench().watch() = Watch{};
  c.bench().run(static_cast<int64_t>(kApertureWindows) * kWindowCycleLimit,
                [&] { return enable->rises - first >= kApertureWindows || !c.bench().outputs().locked; });
  windows = enable->rises - first;
  uint64_t total = 0;
  for (const Crossing& crossing : c.bench().crossings()) total += crossing.randomised;
  randomised = total - randomised;
  Watch& watch = c.bench().watch();
  c.check(watch.lockFalls == 0, text("false loss of lock after %llu windows", static_cast<unsigned long long>(windows)));
  c.check(windows >= kApertureWindows, text("%llu count windows", static_cast<unsigned long long>(windows)));
  c.check(randomised > 0, "no bit fell inside the aperture");
  c.note(text("fb edges %lld to %lld ps from clk_ref, %llu windows, %llu bits randomised",
              static_cast<long long>(watch.offsetLow), static_cast<long long>(watch.offsetHigh),
              static_cast<unsigned long long>(windows), static_cast<unsigned long long>(randomised)));
}

// The dead-ring cases: locked low, never rising, the fault bit and cal_fail high at the end,
// and cal_fail never falling once it rose
void checkDeadRing(Case& c) {
  Watch& watch = c.bench().watch();
  const Outputs& out = c.bench().outputs();
  c.check(watch.lockRises == 0, text("locked rose %d times with the ring dead", watch.lockRises));
  c.check(!out.locked, "locked high at the end");
  c.check(out.fault, "fault bit low at the end");
  c.check(out.calFail, "cal_fail low at the end");
  c.check(watch.calFailFalls == 0, text("cal_fail fell %d times", watch.calFailFalls));
  c.check(watch.faultFalls == 0, text("the fault bit fell %d times", watch.faultFalls));
  if (watch.firstFault >= 0) c.note(text("fault bit after %lld cycles", static_cast<long long>(watch.firstFault)));
}

// Runs to the first reference edge of the next count window
void toWindowStart(Case& c) {
  const Crossing* enable = nullptr;
  for (const Crossing& crossing : c.bench().crossings())
    if (crossing.name == "u_enable_capture") enable = &crossing;
  uint64_t first = enable->rises;
  c.bench().run(2 * kWindowCycleLimit, [&] { return enable->rises != first; });
}

// The ring stops `offset` reference cycles into a count window in lock. It stops just after a
// reference edge, where slip is high, so only the count can see it.
void stopInLock(Case& c, int offset) {
  if (!lockAt16(c)) return;
  toWindowStart(c);
  c.bench().run(offset);
  bool slipHigh = c.model().slipHigh();
  c.model().stop(true);
  c.bench().watch() = Watch{};
  c.bench().run(kDeadRingCycles);
  Watch& watch = c.bench().watch();
  constexpr int kFallLimit = kLongCount + kStopTimeout + 4;
  c.check(watch.firstFall >= 0 && watch.firstFall <= kFallLimit,
          watch.firstFall < 0 ? std::string("locked did not fall")
                              : text("locked fell after %lld cycles, beyond %d",
                                     static_cast<long long>(watch.firstFall), kFallLimit));
  checkDeadRing(c);
  c.note(text("slip %s at the stop", slipHigh ? "high" : "low"));
  if (watch.firstFall >= 0) c.note(text("locked fell after %lld cycles", static_cast<long long>(watch.firstFall)));
}

// fb at a tenth of its rate, answering its stop handshake 12 to 22 cycles after the window
void tenthFromLock(Case& c) {
  if (!lockAt16(c)) return;
  c.model().drift(c.bench().now(), c.bench().now(), 0.1);
  c.bench().watch() = Watch{};
  c.bench().run(kSlowRingCycles);
  Watch& watch = c.bench().watch();
  c.check(watch.firstFall >= 0, "locked did not fall");
  checkDeadRing(c);
  if (watch.firstFall >= 0) c.note(text("locked fell after %lld cycles", static_cast<long long>(watch.firstFall)));
}

void tenthFromReset(Case& c) {
  c.model().drift(0, 0, 0.1);
  start(c, kResetNdiv);
  c.bench().run(kSlowRingCycles);
  checkDeadRing(c);
}

void ringNeverStarts(Case& c) {
  c.model().stop(true);
  start(c, kResetNdiv);
  c.bench().run(kDeadRingCycles);
  Watch& watch = c.bench().watch();
  checkDeadRing(c);
  c.check(!watch.pumpEnabled, "cp_en rose with the ring dead");

  // START, then the first search window with its settling and stop timeout
  constexpr int kFaultLimit = kStartCycles + 1 + 8 + 32 + kStopTimeout + 4;
  c.check(watch.firstFault >= 0 && watch.firstFault <= kFaultLimit,
          text("fault bit after %lld cycles, expected within %d", static_cast<long long>(watch.firstFault),
               kFaultLimit));
  c.check(watch.feedbackEdges == 0, "fb ran");
}

// The ring starts 1000 cycles late: the search that failed starts again and finds it
void ringStartsLate(Case& c) {
  c.model().stop(true);
  start(c, kResetNdiv);
  c.bench().run(1000);
  c.check(c.bench().outputs().fault && c.bench().outputs().calFail, "fault bit or cal_fail low with the ring dead");
  c.model().stop(false);
  c.bench().watch() = Watch{};
  if (!c.lock(kLockLimit)) {
    c.check(false, text("no lock within %d cycles of the ring starting", kLockLimit));
    return;
  }
  const Outputs& out = c.bench().outputs();
  int expected = nearestBand(c.model(), targetHz(kResetNdiv));
  c.check(out.band == expected || out.band == expected - 1, text("locked on band %d", out.band));
  c.check(!out.fault, "fault bit high in lock");
  c.check(!out.calFail, "cal_fail high in lock");
  c.note(text("band %d, lock %lld cycles after the ring started", out.band,
              static_cast<long long>(c.bench().watch().firstRise)));
}

// Pump dead with the nearest band 3% fast at the preset. Whichever band the search keeps runs
// 2 to 3% off, which slips every 30 to 50 cycles, so every acquisition times out. The first
// timeout only starts again, the second raises the fault bit and cal_fail.
void acquireTimeouts(Case& c) {
  double target = targetHz(kResetNdiv);
  int band = nearestBand(c.model(), target);
  c.model().scaleTable(1.03 * target / c.model().tableFrequency(band, kPresetVoltage), 0);
  c.model().setPumpGain(0);
  start(c, kResetNdiv);
  c.bench().run(kSlowRingCycles);
  Watch& watch = c.bench().watch();
  const Outputs& out = c.bench().outputs();
  c.check(watch.lockRises == 0, "locked rose");
  c.check(watch.presetRiseCycles.size() >= 2,
          text("%zu acquisition timeouts, expected at least 2", watch.presetRiseCycles.size()));
  if (watch.presetRiseCycles.size() >= 2)
    c.check(watch.firstFault == watch.presetRiseCycles[1],
            text("fault bit at cycle %lld, expected at the second timeout at %lld",
                 static_cast<long long>(watch.firstFault), static_cast<long long>(watch.presetRiseCycles[1])));
  c.check(watch.calFailRises == 1 && watch.calFailFalls == 0,
          text("cal_fail rose %d and fell %d times, expected once and never", watch.calFailRises, watch.calFailFalls));
  c.check(out.fault && out.calFail, "fault bit or cal_fail low at the end");
  c.note(text("band %d, count %d", out.band, c.bench().read(kCount)));
}

// Pump dead at N = 16 with the ring 0.7% off at the preset. div678's slip state is 8 ring
// cycles wide (3 before fb's rise to 5 after), 0.5 of a reference period at the target. Its
// width and the phase drift a cycle both scale with the ring's period, so the reference edge
// stays inside it for 0.5 / 0.007 = 71.4 cycles a beat whether the ring runs fast or slow. That
// is more than the 64 slip-free cycles that lock needs, and the count reads 63 to 65. So we
// expect locked to rise falsely in both directions, and to fall at the first slip, after at
// most 72 - 64 cycles. The window's asymmetry about fb's rise moves where the run starts and
// not how long it lasts.
void deadPumpNear(Case& c, double factor) {
  double target = targetHz(kResetNdiv);
  int band = nearestBand(c.model(), target);
  c.model().scaleTable(factor * target / c.model().tableFrequency(band, kPresetVoltage), 0);
  c.model().setPumpGain(0);
  start(c, kResetNdiv);
  c.bench().run(3 * kLockLimit);
  Watch& watch = c.bench().watch();
  int longest = static_cast<int>(std::floor(0.5 / std::fabs(1 - factor))) + 1;
  c.check(watch.slipRunLongest >= longest - 1 && watch.slipRunLongest <= longest,
          text("longest slip-free run %lld cycles, expected %d to %d", static_cast<long long>(watch.slipRunLongest),
               longest - 1, longest));
  c.check(watch.lockRises >= 1, "locked never rose, where the slip window lets it");
  c.check(watch.lockedRunLongest <= longest - 64 + 2,
          text("locked held for %lld cycles, beyond %d", static_cast<long long>(watch.lockedRunLongest),
               longest - 64 + 2));
  c.note(text("locked rose %d times, longest slip-free run %lld cycles, longest lock %lld cycles", watch.lockRises,
              static_cast<long long>(watch.slipRunLongest), static_cast<long long>(watch.lockedRunLongest)));
  c.figure(text("dead_pump_%s_slip_run", factor > 1 ? "fast" : "slow"), watch.slipRunLongest);
}

// In bypass a stopped ring reacquires on the register codes, and its second timeout raises
// the fault bit and cal_fail
void stopInBypass(Case& c) {
  double target = targetHz(kResetNdiv);
  int band = nearestBand(c.model(), target);
  c.bench().reset(kResetCycles);
  c.bench().write(kBandRegister, band);
  c.bench().write(kTrimRegister, kTrim[kResetNdiv][band]);
  c.bench().write(kMode, kModeBypass);
  if (!c.lock(kLockLimit)) {
    c.check(false, text("no lock in bypass within %d cycles", kLockLimit));
    return;
  }
  c.bench().run(kSettleCycles);
  c.model().stop(true);
  c.bench().watch() = Watch{};
  c.bench().run(3 * kReacquireLimit);
  Watch& watch = c.bench().watch();
  c.check(watch.firstFall >= 0, "locked did not fall");
  checkDeadRing(c);
  c.check(!watch.searched, "bypass searched");
  c.check(watch.firstFault > kAcquireTimeout, "fault bit before the second acquisition timeout");
}

// In hold a stopped ring only clears locked: no search, and the fault bit stays low
void stopInHold(Case& c) {
  if (!lockAt16(c)) return;
  c.bench().write(kMode, kModeHold);
  c.bench().run(100);
  c.model().stop(true);
  c.bench().watch() = Watch{};
  c.bench().run(kDeadRingCycles);
  Watch& watch = c.bench().watch();
  const Outputs& out = c.bench().outputs();
  c.check(watch.firstFall >= 0 && watch.firstFall <= kLongCount + kStopTimeout + 4,
          "locked did not fall within one count window and its stop timeout");
  c.check(watch.lockRises == 0, "locked rose again");
  c.checkNoSearch(watch);
  c.check(!out.fault && !out.calFail, "fault bit or cal_fail high in hold");
}

struct Named {
  const char* name;
  Run run;
};

const std::vector<Named>& allCases() {
  static const std::vector<Named> cases = {
      {"lock_n12", [](Case& c) { normalLock(c, 0); }},
      {"lock_n14", [](Case& c) { normalLock(c, 1); }},
      {"lock_n16", [](Case& c) { normalLock(c, 2); }},
      {"band_tie", tie},
      {"search_ends_band_0", [](Case& c) { endBand(c, 0, 0, 65); }},
      {"search_ends_band_15", [](Case& c) { endBand(c, 2, kBands - 1, 63); }},
      {"calibration_fail", calibrationFail},
      {"pump_disabled", pumpDisabled},
      {"vctrl_railed", railed},
      {"hold_frequency_error", holdError},
      {"hold_drift_exit", holdDrift},
      {"bypass_slip", bypassSlip},
      {"ndiv_change", ndivChange},
      {"power_down", powerDown},
      {"fb_stop_window_0", [](Case& c) { stopInLock(c, 0); }},
      {"fb_stop_window_8", [](Case& c) { stopInLock(c, 8); }},
      {"fb_stop_window_16", [](Case& c) { stopInLock(c, 16); }},
      {"fb_stop_window_24", [](Case& c) { stopInLock(c, 24); }},
      {"fb_stop_window_32", [](Case& c) { stopInLock(c, 32); }},
      {"fb_stop_window_40", [](Case& c) { stopInLock(c, 40); }},
      {"fb_stop_window_48", [](Case& c) { stopInLock(c, 48); }},
      {"fb_stop_window_56", [](Case& c) { stopInLock(c, 56); }},
      {"fb_stop_bypass", stopInBypass},
      {"fb_stop_hold", stopInHold},
      {"fb_tenth_from_lock", tenthFromLock},
      {"fb_tenth_from_reset", tenthFromReset},
      {"ring_never_starts", ringNeverStarts},
      {"ring_starts_late", ringStartsLate},
      {"acquire_timeouts", acquireTimeouts},
      {"dead_pump_fast_0p7", [](Case& c) { deadPumpNear(c, 1.007); }},
      {"dead_pump_slow_0p7", [](Case& c) { deadPumpNear(c, 0.993); }},
      {"aperture_0ps", [](Case& c) { aperture(c, 0); }},
      {"aperture_late_5ps", [](Case& c) { aperture(c, 5); }},
      {"aperture_early_5ps", [](Case& c) { aperture(c, -5); }},
      {"aperture_late_20ps", [](Case& c) { aperture(c, 20); }},
      {"aperture_early_20ps", [](Case& c) { aperture(c, -20); }},
  };
  return cases;
}

}  // namespace

int main(int argc, char** argv) {
  auto context = std::make_unique<VerilatedContext>();
  context->commandArgs(argc, argv);
  Vdatring_ctrl design(context.get());
  design.eval();
  std::vector<Crossing> crossings;
  std::string problem = findCrossings(crossings);
  if (!problem.empty()) {
    std::fprintf(stderr, "logic bench: %s\n", problem.c_str());
    return 2;
  }

  // names on the command line run only those cases
  std::vector<std::string> chosen(argv + 1, argv + argc);
  int failures = 0;
  int cases = 0;
  uint64_t seed = 1;
  for (const Named& named : allCases()) {
    ++seed;
    bool wanted = chosen.empty();
    for (const std::string& name : chosen) wanted = wanted || name == named.name;
    if (!wanted) continue;
    Case c(named.name, design, crossings, seed);
    named.run(c);
    if (!c.finish()) ++failures;
    ++cases;
  }
  std::printf("failures=%d cases=%d\n", failures, cases);
  return 0;
}
