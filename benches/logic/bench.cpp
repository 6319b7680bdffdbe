// Event-driven bench around datring_ctrl
#include "bench.h"

#include <algorithm>
#include <bitset>
#include <cmath>

#include "loop_params.h"

namespace {

// pfd bench at tt, ref and fb aligned
constexpr int64_t kPfdResetPs = 76;

// d changing this close to the receiving edge leaves q random
constexpr int64_t kAperturePs = 20;

constexpr int kStatusAddress = 4;

struct Wanted {
  const char* name;
  bool feedbackClocked;
};

constexpr Wanted kWanted[] = {
    {"u_enable_capture", true},
    {"u_ack_capture", false},
    {"u_slip_capture", false},
    {"u_count_capture", false},
};

uint32_t readValue(vpiHandle handle) {
  s_vpi_value value;
  value.format = vpiIntVal;
  vpi_get_value(handle, &value);
  return static_cast<uint32_t>(value.value.integer);
}

void writeValue(vpiHandle handle, uint32_t bits) {
  s_vpi_value value;
  value.format = vpiIntVal;
  value.value.integer = static_cast<PLI_INT32>(bits);
  vpi_put_value(handle, &value, nullptr, vpiNoDelay);
}

vpiHandle findSignal(vpiHandle scope, const std::string& name) {
  for (int type : {vpiReg, vpiNet}) {
    vpiHandle signals = vpi_iterate(type, scope);
    if (!signals) continue;
    while (vpiHandle signal = vpi_scan(signals)) {
      if (name == vpi_get_str(vpiName, signal)) {
        vpi_release_handle(signals);
        return signal;
      }
    }
  }
  return nullptr;
}

void collect(vpiHandle scope, std::vector<vpiHandle>& scopes) {
  vpiHandle modules = vpi_iterate(vpiModule, scope);
  if (!modules) return;
  while (vpiHandle module = vpi_scan(modules)) {
    scopes.push_back(module);
    collect(module, scopes);
  }
}

}  // namespace

std::string findCrossings(std::vector<Crossing>& crossings) {
  std::vector<vpiHandle> scopes;
  collect(nullptr, scopes);
  crossings.clear();
  for (const Wanted& wanted : kWanted) {
    vpiHandle found = nullptr;
    for (vpiHandle scope : scopes) {
      if (std::string(vpi_get_str(vpiName, scope)) != wanted.name) continue;
      if (found) return std::string("two instances named ") + wanted.name;
      found = scope;
    }
    if (!found) return std::string("no instance ") + wanted.name + " with public d and q";
    Crossing crossing;
    crossing.name = wanted.name;
    crossing.feedbackClocked = wanted.feedbackClocked;
    crossing.d = findSignal(found, "d");
    crossing.q = findSignal(found, "q");
    if (!crossing.d || !crossing.q) return crossing.name + " has no public d or q";
    crossing.width = vpi_get(vpiSize, crossing.d);
    if (crossing.width < 1 || crossing.width > 32 || vpi_get(vpiSize, crossing.q) != crossing.width)
      return crossing.name + " has d and q of unusable widths";
    crossings.push_back(crossing);
  }
  return "";
}

Bench::Bench(Vdatring_ctrl& design, std::vector<Crossing>& crossings, uint64_t seed)
    : design_(design), crossings_(crossings), random_(seed),
      period_(std::llround(1e12 / kReferenceHz)) {
  for (Crossing& crossing : crossings_) {
    crossing.changed.assign(crossing.width, kNever);
    crossing.lastEdge = kNever;
    crossing.randomised = 0;
    crossing.rises = 0;
  }
  design_.clk_ref = 0;
  design_.clk_fb = 0;
  design_.slip = 0;
  design_.rst_n = 0;
  design_.reg_we = 0;
  design_.reg_addr = kStatusAddress;
  design_.reg_wdata = 0;
  design_.eval();
  for (Crossing& crossing : crossings_) crossing.previous = readValue(crossing.d);
  readOutputs();
  previous_ = outputs_;
  modelPowerDown_ = outputs_.powerDown;
  model_.setPowerDown(outputs_.powerDown);
  push(period_, Kind::Reference, 1);
}

void Bench::push(int64_t time, Kind kind, int value) {
  queue_.push({time, order_++, kind, value});
}

void Bench::setDelays(int controllerDelay, int pfdDelay) {
  controllerDelay_ = controllerDelay;
  pfdDelay_ = pfdDelay;
}

void Bench::reset(int cycles) {
  design_.rst_n = 0;
  design_.eval();
  run(cycles);
  design_.rst_n = 1;
  design_.eval();
  releaseTime_ = now_;
  readOutputs();
  watch_ = Watch{};
}

int64_t Bench::run(int64_t cycles, const std::function<bool()>& stop) {
  int64_t target = cycle_ + cycles;
  int64_t start = cycle_;
  while (cycle_ < target) {
    int64_t before = cycle_;
    step();
    if (cycle_ != before && stop && stop()) break;
  }
  return cycle_ - start;
}

void Bench::write(int address, int data) {
  design_.reg_addr = address;
  design_.reg_wdata = data;
  design_.reg_we = 1;
  design_.eval();
  run(1);
  design_.reg_we = 0;
  design_.reg_addr = kStatusAddress;
  design_.eval();
  readOutputs();
}

int Bench::read(int address) {
  design_.reg_addr = address;
  design_.eval();
  int data = design_.reg_rdata;
  design_.reg_addr = kStatusAddress;
  design_.eval();
  return data;
}

void Bench::schedule(const RingEvent& ring) {
  int64_t time = std::llround(ring.time);
  switch (ring.edge) {
    case RingEdge::FeedbackRise:
      push(time + controllerDelay_, Kind::Feedback, 1);
      push(time + pfdDelay_, Kind::PfdFeedback, 1);
      break;
    case RingEdge::FeedbackFall:
      push(time + controllerDelay_, Kind::Feedback, 0);
      break;
    case RingEdge::SlipRise:
      push(time + controllerDelay_, Kind::Slip, 1);
      break;
    case RingEdge::SlipFall:
      push(time + controllerDelay_, Kind::Slip, 0);
      break;
  }
}

void Bench::step() {
  int64_t time = queue_.top().time;

  // ring edges that round to this time or earlier go first
  RingEvent ring;
  if (model_.advance(static_cast<double>(time) + 0.499, ring)) {
    schedule(ring);
    return;
  }
  now_ = time;

  // Sub-batches: a signal that changes twice at one time gets one evaluation for each change
  std::vector<Kind> seen;
  referenceRose_ = false;
  feedbackRose_ = false;
  while (!queue_.empty() && queue_.top().time == time) {
    Event event = queue_.top();
    bool repeated = false;
    for (Kind kind : seen) repeated = repeated || kind == event.kind;
    if (repeated) {
      settle();
      seen.clear();
      referenceRose_ = false;
      feedbackRose_ = false;
    }
    queue_.pop();
    seen.push_back(event.kind);
    apply(event);
  }
  settle();
}

void Bench::pfdEdge(bool reference) {
  // held in reset while the pump is disabled
  if (!outputs_.pumpEnable || resetting_) return;
  if (reference) up_ = 1; else down_ = 1;
  if (up_ && down_) {
    resetting_ = true;
    push(now_ + kPfdResetPs, Kind::PfdReset, ++resetToken_);
  }
}

void Bench::apply(const Event& event) {
  switch (event.kind) {
    case Kind::Reference:
      design_.clk_ref = event.value;
      if (event.value) {
        referenceRose_ = true;
        pfdEdge(true);
      }
      push(now_ + period_ / 2, Kind::Reference, !event.value);
      break;
    case Kind::Feedback:
      design_.clk_fb = event.value;
      feedbackLevel_ = event.value;
      if (event.value) {
        feedbackRose_ = true;
        ++watch_.feedbackEdges;
        int64_t offset = now_ - (now_ + period_ / 2) / period_ * period_;
        watch_.offsetLow = std::min(watch_.offsetLow, offset);
        watch_.offsetHigh = std::max(watch_.offsetHigh, offset);
      }
      break;
    case Kind::Slip:
      design_.slip = event.value;
      slipLevel_ = event.value;
      break;
    case Kind::PfdFeedback:
      pfdEdge(false);
      break;
    case Kind::PfdReset:
      if (event.value == resetToken_ && resetting_) {
        up_ = 0;
        down_ = 0;
        resetting_ = false;
      }
      break;
  }
  model_.setPump(up_, down_);
}

void Bench::updateCrossings() {
  bool overwritten = false;
  for (Crossing& crossing : crossings_) {
    uint32_t value = readValue(crossing.d);
    uint32_t changed = value ^ crossing.previous;
    for (int bit = 0; bit < crossing.width; ++bit)
      if (changed >> bit & 1) crossing.changed[bit] = now_;
    if (changed & value & 1) ++crossing.rises;
    crossing.previous = value;

    // the receiving edge sampled inside the aperture, either side of it
    bool edge = crossing.feedbackClocked ? feedbackRose_ : referenceRose_;
    uint32_t random = 0;
    if (edge) {
      crossing.lastEdge = now_;
      for (int bit = 0; bit < crossing.width; ++bit)
        if (now_ - crossing.changed[bit] <= kAperturePs) random |= 1u << bit;
    } else if (changed && now_ - crossing.lastEdge <= kAperturePs) {
      random = changed;
    }
    if (random) {
      uint32_t bits = static_cast<uint32_t>(random_());
      uint32_t q = readValue(crossing.q);
      writeValue(crossing.q, (q & ~random) | (bits & random));
      crossing.randomised += std::bitset<32>(random).count();
      overwritten = true;
    }
  }
  if (overwritten) design_.eval();
}

void Bench::readOutputs() {
  outputs_.band = design_.band;
  outputs_.bandComplement = design_.band_b;
  outputs_.trim = design_.trim;
  outputs_.ndiv = design_.ndiv;
  outputs_.powerDown = design_.pd;
  outputs_.pumpEnable = design_.cp_en;
  outputs_.preset = design_.preset;
  outputs_.locked = design_.locked;
  outputs_.calFail = design_.cal_fail;
  outputs_.status = design_.reg_addr == kStatusAddress ? design_.reg_rdata : -1;
  if (outputs_.status >= 0) outputs_.fault = (outputs_.status & kStatusFault) != 0;
}

void Bench::settle() {
  design_.eval();
  updateCrossings();
  readOutputs();

  // controls into the loop
  static constexpr int kRatios[4] = {12, 14, 16, 16};
  model_.setBand(outputs_.band);
  model_.setTrim(outputs_.trim);
  model_.setRatio(kRatios[outputs_.ndiv & 3]);
  model_.setPreset(outputs_.preset);
  if (!outputs_.pumpEnable) {
    up_ = 0;
    down_ = 0;
    resetting_ = false;
    model_.setPump(0, 0);
  }
  if (outputs_.powerDown != modelPowerDown_) {
    modelPowerDown_ = outputs_.powerDown;
    model_.setPowerDown(outputs_.powerDown);
    if (outputs_.powerDown && feedbackLevel_) push(now_, Kind::Feedback, 0);
    if (outputs_.powerDown && slipLevel_) push(now_, Kind::Slip, 0);
  }

  if (referenceRose_) {
    ++cycle_;
    Watch& watch = watch_;
    ++watch.cycles;
    if (outputs_.locked && !previous_.locked) {
      if (watch.firstRise < 0) {
        watch.firstRise = watch.cycles;
        watch.firstRiseTime = now_;
      }
      ++watch.lockRises;
    }
    if (!outputs_.locked && previous_.locked) {
      if (watch.firstFall < 0) watch.firstFall = watch.cycles;
      ++watch.lockFalls;
    }
    if (outputs_.preset && !previous_.preset) {
      if (watch.firstPreset < 0) watch.firstPreset = watch.cycles;
      ++watch.presetRises;
      watch.presetRiseCycles.push_back(watch.cycles);
    }
    if (outputs_.status >= 0 && (outputs_.status & kStatusSearching)) watch.searched = true;
    watch.pumpEnabled = watch.pumpEnabled || outputs_.pumpEnable;
    watch.powerDown = watch.powerDown || outputs_.powerDown;
    if (outputs_.band != previous_.band) ++watch.bandChanges;
    if (outputs_.trim != previous_.trim) ++watch.trimChanges;
    if (outputs_.calFail && !previous_.calFail) ++watch.calFailRises;
    if (!outputs_.calFail && previous_.calFail) ++watch.calFailFalls;
    if (outputs_.fault && !previous_.fault) {
      if (watch.firstFault < 0) watch.firstFault = watch.cycles;
      ++watch.faultRises;
    }
    if (!outputs_.fault && previous_.fault) ++watch.faultFalls;

    // Slip as the reference edge finds it while the pump runs. The search changes the band,
    // which can turn the drift round inside the window, so its cycles don't count.
    watch.slipRun = (slipLevel_ && outputs_.pumpEnable) ? watch.slipRun + 1 : 0;
    watch.slipRunLongest = std::max(watch.slipRunLongest, watch.slipRun);
    watch.lockedRun = outputs_.locked ? watch.lockedRun + 1 : 0;
    watch.lockedRunLongest = std::max(watch.lockedRunLongest, watch.lockedRun);
    if ((outputs_.band ^ outputs_.bandComplement) != 0xf) watch.complementBad = true;
    previous_ = outputs_;
  }
}
