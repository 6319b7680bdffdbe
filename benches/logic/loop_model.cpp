// Behavioural loop around datring_ctrl
#include "loop_model.h"

#include <algorithm>
#include <cmath>

#include "loop_params.h"

namespace {

constexpr double kSecondsPerPs = 1e-12;

// The preset switch pulls both filter nodes with this time constant, so that vctrl settles
// within 1 mV of the preset from anywhere in the window during the 64 cycles of START.
constexpr double kPresetTauPs = 25e3;

// Sub-steps of the phase integral, short while the pump drives the filter
constexpr double kPumpStepPs = 20;
constexpr double kQuietStepPs = 250;

constexpr double kLowestHz = 1e6;

// div678's slip state in ring cycles before and after fb's rise, divider bench at tt
struct SlipEdges {
  int ratio;
  double lead;
  double lag;
};
constexpr SlipEdges kSlipEdges[] = {{12, 2.99, 3.02}, {14, 2.99, 3.02}, {16, 2.98, 5.02}};

}  // namespace

LoopModel::LoopModel() : vctrl_(kPresetVoltage), vc1_(kPresetVoltage) {}

double LoopModel::tableFrequency(int band, double vctrl) const {
  // linear between grid points, the end segments extended
  int segment = 0;
  while (segment < kGridPoints - 2 && vctrl > kVctrl[segment + 1]) ++segment;
  const double* row = kFrequency[band];
  double share = (vctrl - kVctrl[segment]) / (kVctrl[segment + 1] - kVctrl[segment]);
  return row[segment] + share * (row[segment + 1] - row[segment]);
}

double LoopModel::driftFactor(double time) const {
  if (time >= driftEnd_) return driftTarget_;
  if (time <= driftStart_) return 1;
  return 1 + (driftTarget_ - 1) * (time - driftStart_) / (driftEnd_ - driftStart_);
}

double LoopModel::frequency(int band, double vctrl, double time) const {
  double hz = scale_ * tableFrequency(band, vctrl) + offset_;
  return std::max(hz, kLowestHz) * driftFactor(time);
}

void LoopModel::drift(double start, double end, double factor) {
  driftStart_ = start;
  driftEnd_ = std::max(start, end);
  driftTarget_ = factor;
}

void LoopModel::pin(double vctrl) {
  pinned_ = true;
  vctrl_ = vctrl;
  vc1_ = vctrl;
}

void LoopModel::setPowerDown(bool on) {
  if (on == powerDown_) return;
  powerDown_ = on;
  feedbackHigh_ = false;
  slipHigh_ = false;

  // the divider starts again half a period before its first fb edge
  ratio_ = pendingRatio_;
  cycles_ = 0.5 * ratio_;
  next_ = 2;
}

double LoopModel::pumpCurrent() const {
  return pumpGain_ * kPumpCurrent[trim_] * (up_ - down_);
}

LoopModel::Node LoopModel::evolve(Node start, double span, double current) const {
  if (pinned_) return start;
  Node node = start;
  double seconds = span * kSecondsPerPs;
  if (preset_) {
    double keep = std::exp(-span / kPresetTauPs);
    node.vctrl = kPresetVoltage + (start.vctrl - kPresetVoltage) * keep;
    node.vc1 = kPresetVoltage + (start.vc1 - kPresetVoltage) * keep;
  } else {
    // exact R-C1 || C2 response to a constant current: total charge ramps, the difference decays
    double total = kFilterC1 + kFilterC2;
    double tau = kFilterR * kFilterC1 * kFilterC2 / total;
    double charge = kFilterC1 * start.vc1 + kFilterC2 * start.vctrl + current * seconds;
    double settled = current * kFilterR * kFilterC1 / total;
    double difference = settled + (start.vctrl - start.vc1 - settled) * std::exp(-seconds / tau);
    node.vctrl = (charge + kFilterC1 * difference) / total;
    node.vc1 = (charge - kFilterC2 * difference) / total;
  }

  // the pump cannot drive vctrl past its rails
  node.vctrl = std::clamp(node.vctrl, 0.0, kVdd);
  node.vc1 = std::clamp(node.vc1, 0.0, kVdd);
  return node;
}

double LoopModel::cyclesOver(Node start, double from, double span, double current) const {
  // Simpson's rule on the ring frequency along the exact vctrl path
  double middle = frequency(band_, evolve(start, span / 2, current).vctrl, from + span / 2);
  double first = frequency(band_, start.vctrl, from);
  double last = frequency(band_, evolve(start, span, current).vctrl, from + span);
  return span * kSecondsPerPs * (first + 4 * middle + last) / 6;
}

double LoopModel::threshold(int index) const {
  const SlipEdges* edges = &kSlipEdges[2];
  for (const SlipEdges& entry : kSlipEdges)
    if (entry.ratio == ratio_) edges = &entry;
  switch (index) {
    case 0: return edges->lag;
    case 1: return 0.5 * ratio_;
    case 2: return ratio_ - edges->lead;
    default: return ratio_;
  }
}

RingEdge LoopModel::edgeAt(int index) const {
  static constexpr RingEdge kEdges[4] = {RingEdge::SlipFall, RingEdge::FeedbackFall, RingEdge::SlipRise,
                                         RingEdge::FeedbackRise};
  return kEdges[index];
}

bool LoopModel::advance(double end, RingEvent& event) {
  while (true) {
    // an edge already due, also after a phase jump
    bool running = !powerDown_ && !stopped_;
    if (running && cycles_ >= threshold(next_)) {
      event = {edgeAt(next_), time_};
      switch (event.edge) {
        case RingEdge::SlipFall: slipHigh_ = false; break;
        case RingEdge::FeedbackFall: feedbackHigh_ = false; break;
        case RingEdge::SlipRise: slipHigh_ = true; break;
        case RingEdge::FeedbackRise: feedbackHigh_ = true; break;
      }
      if (next_ == 3) {
        cycles_ -= ratio_;
        ratio_ = pendingRatio_;
        next_ = 0;
      } else {
        ++next_;
      }
      return true;
    }
    if (time_ >= end) return false;

    double current = preset_ ? 0 : pumpCurrent();
    double span = std::min(end - time_, current != 0 ? kPumpStepPs : kQuietStepPs);
    Node node{vctrl_, vc1_};
    if (running) {
      double gained = cyclesOver(node, time_, span, current);
      double needed = threshold(next_) - cycles_;
      bool crossed = gained >= needed;
      if (crossed) {
        // Newton on the crossing inside the sub-step, kept in its bracket by bisection
        double low = 0;
        double high = span;
        double guess = std::clamp(needed / (frequency(band_, vctrl_, time_) * kSecondsPerPs), 0.0, span);
        for (int iteration = 0; iteration < 40; ++iteration) {
          double error = cyclesOver(node, time_, guess, current) - needed;
          if (error >= 0) high = guess; else low = guess;
          if (high - low < 1e-6) break;
          Node there = evolve(node, guess, current);
          double next = guess - error / (frequency(band_, there.vctrl, time_ + guess) * kSecondsPerPs);
          guess = (next > low && next < high) ? next : (low + high) / 2;
        }
        span = high;
      }
      cycles_ = crossed ? threshold(next_) : cycles_ + gained;
    }
    node = evolve(node, span, current);
    vctrl_ = node.vctrl;
    vc1_ = node.vc1;
    time_ += span;
  }
}
