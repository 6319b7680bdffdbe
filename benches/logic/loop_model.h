// Behavioural loop around datring_ctrl: ring, divider and slip state, PFD, pump and filter
#pragma once

#include <cstdint>

// What the model hands the bench: an edge of fb or slip at a time in ps
enum class RingEdge { SlipFall, FeedbackFall, SlipRise, FeedbackRise };

struct RingEvent {
  RingEdge edge;
  double time;
};

class LoopModel {
 public:
  LoopModel();

  // Frequency of the ring in Hz, as the bench sees it at time t (ps)
  double frequency(int band, double vctrl, double time) const;
  double tableFrequency(int band, double vctrl) const;

  // Advances to end (ps), or stops at the first fb or slip edge before it
  bool advance(double end, RingEvent& event);

  // Controls from the controller
  void setBand(int code) { band_ = code; }
  void setTrim(int code) { trim_ = code; }
  void setRatio(int ratio) { pendingRatio_ = ratio; }
  void setPowerDown(bool on);
  void setPreset(bool on) { preset_ = on; }
  void setPump(int up, int down) { up_ = up; down_ = down; }

  // Bench handles
  void scaleTable(double scale, double offset) { scale_ = scale; offset_ = offset; }
  void setPumpGain(double gain) { pumpGain_ = gain; }
  void pin(double vctrl);
  void unpin() { pinned_ = false; }
  void drift(double start, double end, double factor);
  void jump(double cycles) { cycles_ += cycles; }

  // The ring stops where it is, fb and slip keep their levels
  void stop(bool on) { stopped_ = on; }

  double time() const { return time_; }
  double vctrl() const { return vctrl_; }
  int ratio() const { return ratio_; }
  bool feedbackHigh() const { return feedbackHigh_; }
  bool slipHigh() const { return slipHigh_; }

 private:
  struct Node {
    double vctrl;
    double vc1;
  };

  double pumpCurrent() const;
  Node evolve(Node start, double span, double current) const;
  double driftFactor(double time) const;
  double cyclesOver(Node start, double from, double span, double current) const;
  double threshold(int index) const;
  RingEdge edgeAt(int index) const;

  // Analog state
  double time_ = 0;
  double vctrl_;
  double vc1_;
  double cycles_ = 0;
  int next_ = 2;
  bool feedbackHigh_ = false;
  bool slipHigh_ = false;

  // Controls
  int band_ = 8;
  int trim_ = 16;
  int ratio_ = 16;
  int pendingRatio_ = 16;
  bool powerDown_ = true;
  bool preset_ = true;
  int up_ = 0;
  int down_ = 0;

  // Bench handles
  double scale_ = 1;
  double offset_ = 0;
  double pumpGain_ = 1;
  bool pinned_ = false;
  bool stopped_ = false;
  double driftStart_ = 0;
  double driftEnd_ = 0;
  double driftTarget_ = 1;
};
