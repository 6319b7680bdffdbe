// Event-driven bench around datring_ctrl: reference, behavioural loop, PFD and crossings
#pragma once

#include <cstdint>
#include <functional>
#include <queue>
#include <random>
#include <string>
#include <vector>

#include "Vdatring_ctrl.h"
#include "loop_model.h"
#include "vpi_user.h"

constexpr int64_t kNever = INT64_MIN / 4;

// Receiving flop bank of one clock-domain crossing
struct Crossing {
  std::string name;
  bool feedbackClocked = false;
  vpiHandle d = nullptr;
  vpiHandle q = nullptr;
  int width = 0;
  uint32_t previous = 0;
  std::vector<int64_t> changed;
  int64_t lastEdge = kNever;
  uint64_t randomised = 0;
  uint64_t rises = 0;
};

// Finds the four capture instances by name, or returns what is wrong
std::string findCrossings(std::vector<Crossing>& crossings);

struct Outputs {
  int band = 0;
  int bandComplement = 0;
  int trim = 0;
  int ndiv = 0;
  bool powerDown = false;
  bool pumpEnable = false;
  bool preset = false;
  bool locked = false;
  bool calFail = false;
  int status = -1;
  bool fault = false;
};

// Status register bits
constexpr int kStatusSearching = 1 << 2;
constexpr int kStatusAcquiring = 1 << 3;
constexpr int kStatusFault = 1 << 7;

// What happened since the last clear, counted at reference rising edges
struct Watch {
  int64_t cycles = 0;
  int lockRises = 0;
  int lockFalls = 0;
  int64_t firstRise = -1;
  int64_t firstFall = -1;
  int64_t firstRiseTime = -1;
  int presetRises = 0;
  int64_t firstPreset = -1;
  bool searched = false;
  bool pumpEnabled = false;
  bool powerDown = false;
  int bandChanges = 0;
  int trimChanges = 0;
  int calFailRises = 0;
  int calFailFalls = 0;
  int faultRises = 0;
  int faultFalls = 0;
  int64_t firstFault = -1;
  std::vector<int64_t> presetRiseCycles;
  int64_t slipRun = 0;
  int64_t slipRunLongest = 0;
  int64_t lockedRun = 0;
  int64_t lockedRunLongest = 0;
  bool complementBad = false;
  uint64_t feedbackEdges = 0;
  int64_t offsetLow = INT64_MAX;
  int64_t offsetHigh = INT64_MIN;
};

class Bench {
 public:
  Bench(Vdatring_ctrl& design, std::vector<Crossing>& crossings, uint64_t seed);

  // rst_n low for some cycles, released just after a reference rising edge
  void reset(int cycles);

  // Runs until `cycles` reference rising edges have passed, or until stop() holds after one;
  // returns the edges run
  int64_t run(int64_t cycles, const std::function<bool()>& stop = nullptr);

  // One register write, sampled at the next reference rising edge
  void write(int address, int data);
  int read(int address);

  // fb and slip reach the controller late by one delay and the PFD by the other (ps)
  void setDelays(int controllerDelay, int pfdDelay);

  LoopModel& model() { return model_; }
  const Outputs& outputs() const { return outputs_; }
  Watch& watch() { return watch_; }
  int64_t now() const { return now_; }
  int64_t cycle() const { return cycle_; }
  int64_t releaseTime() const { return releaseTime_; }
  int64_t referencePeriod() const { return period_; }
  const std::vector<Crossing>& crossings() const { return crossings_; }

 private:
  enum class Kind { Reference, Feedback, Slip, PfdFeedback, PfdReset };

  struct Event {
    int64_t time;
    uint64_t order;
    Kind kind;
    int value;
    bool operator>(const Event& other) const {
      return time != other.time ? time > other.time : order > other.order;
    }
  };

  void push(int64_t time, Kind kind, int value);
  void step();
  void apply(const Event& event);
  void settle();
  void pfdEdge(bool reference);
  void schedule(const RingEvent& ring);
  void updateCrossings();
  void readOutputs();

  Vdatring_ctrl& design_;
  std::vector<Crossing>& crossings_;
  LoopModel model_;
  std::mt19937_64 random_;
  std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
  uint64_t order_ = 0;

  int64_t period_;
  int64_t now_ = 0;
  int64_t cycle_ = 0;
  int64_t releaseTime_ = 0;
  int controllerDelay_ = 0;
  int pfdDelay_ = 0;

  // PFD
  int up_ = 0;
  int down_ = 0;
  bool resetting_ = false;
  int resetToken_ = 0;

  // edges of the sub-batch being evaluated
  bool referenceRose_ = false;
  bool feedbackRose_ = false;
  bool feedbackLevel_ = false;
  bool slipLevel_ = false;
  bool modelPowerDown_ = true;

  Outputs outputs_;
  Outputs previous_;
  Watch watch_;
};
