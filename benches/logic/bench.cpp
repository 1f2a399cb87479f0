// Calibration logic bench

#include <cmath>
#include <cstdio>
#include <memory>
#include <random>
#include <vector>

#include "Vcal_sar.h"
#include "verilated.h"

namespace {

// Replica current spans 5.3 to 1 across the code, and g follows its square root
constexpr double CurrentMin = 1.0;
constexpr double CurrentStep = (5.3 - 1.0) / 63.0;
constexpr int ResetCode = 32;
constexpr int SyncEdges = 2;
constexpr int BiasCycles = 48;
constexpr int BitCycles = 17;
constexpr int AzCycles = 10;
constexpr int DoneEdge = SyncEdges + BiasCycles + 6 * BitCycles;
constexpr int MaxReported = 20;

double conductance(double code) { return std::sqrt(CurrentMin + code * CurrentStep); }

// Highest code whose g is not above the target, or 0 below the range
int expected_result(double target) {
  int result = 0;
  for (int code = 0; code < 64; ++code)
    if (conductance(code) <= target) result = code;
  return result;
}

struct Outputs {
  int code;
  bool half, pre, integ, strobe, bias_on, done, cal_err, az;
};

// Cycle model of the sequence, counted in rising edges after en and bias_ok are both high
class Model {
 public:
  void reset() {
    edges_ = 0;
    decided_ = 0;
  }

  void edge(bool armed, bool comp) {
    if (!armed) {
      reset();
      return;
    }
    if (edges_ < DoneEdge + 1000) ++edges_;

    const int since = edges_ - SyncEdges - BiasCycles - (BitCycles - 1) - 1;
    if (since >= 0 && since % BitCycles == 0 && since / BitCycles < 6) {
      const int bit = 5 - since / BitCycles;
      if (!comp) decided_ |= 1 << bit;
    }
  }

  int edges() const { return edges_; }

  Outputs expected() const {
    Outputs out{ResetCode, false, false, false, false, false, false, false, false};
    if (edges_ < SyncEdges) return out;

    // az follows bias_on by one edge and stays high outside the bits' precharge and window
    out.bias_on = true;
    const int cycle = edges_ - SyncEdges;
    out.az = cycle >= 1;
    if (cycle < BiasCycles) {
      out.pre = true;
      return out;
    }

    const int step = cycle - BiasCycles;
    if (step < 6 * BitCycles) {
      const int bit = 5 - step / BitCycles;
      const int phase = step % BitCycles;
      out.code = decided_ | (1 << bit);
      out.az = phase < AzCycles;
      out.pre = phase < AzCycles + 4;
      out.integ = phase == AzCycles + 4 || phase == AzCycles + 5;
      out.strobe = phase == AzCycles + 5;
      return out;
    }

    out.code = decided_;
    out.done = true;
    out.half = true;
    out.cal_err = decided_ == 0 || decided_ == 63;
    return out;
  }

 private:
  int edges_ = 0;
  int decided_ = 0;
};

class Bench {
 public:
  Bench() : random_(1) {}

  // Start a fresh instance with its inputs at the given levels
  void start(bool en, bool bias_ok) {
    dut_.reset();
    context_ = std::make_unique<VerilatedContext>();
    dut_ = std::make_unique<Vcal_sar>(context_.get());
    dut_->clk = 0;
    dut_->en = en;
    dut_->bias_ok = bias_ok;
    dut_->comp = 0;
    dut_->eval();
    model_.reset();
    done_edge_ = -1;

    // Verilator starts every register at 0 and sees no reset edge at time 0, so one
    // clock edge is given before the first check.
    rise();
    fall();
  }

  void set_target(double target) { target_ = target; }

  // Change en or bias_ok in the low half of the clock
  void set_inputs(bool en, bool bias_ok) {
    dut_->en = en;
    dut_->bias_ok = bias_ok;
    dut_->eval();
    if (!(en && bias_ok)) {
      model_.reset();
      done_edge_ = -1;
    }
    compare("input change");
  }

  // Run whole clock periods
  void run(int cycles) {
    for (int i = 0; i < cycles; ++i) {
      rise();
      fall();
    }
  }

  // Check the end of a calibration against the replica
  void check_result(const char* label) {
    const int want = expected_result(target_);
    const Outputs out = read();
    expect(out.done, label, "done is low after the search");
    expect(out.code == want, label, "final code %d, expected %d", out.code, want);
    expect(out.half, label, "half is low with done");
    expect(out.cal_err == (want == 0 || want == 63), label, "cal_err %d with code %d", out.cal_err, out.code);
    expect(done_edge_ == DoneEdge, label, "done rose at edge %d, expected %d", done_edge_, DoneEdge);
    ++runs_;
  }

  // Check the reset state outright, apart from the model
  void check_reset(const char* label) {
    const Outputs out = read();
    expect(out.code == ResetCode, label, "code %d in reset", out.code);
    expect(!out.bias_on, label, "bias_on high in reset");
    expect(!(out.pre || out.integ || out.strobe || out.done || out.half || out.cal_err || out.az), label,
           "control output high in reset");
  }

  long checks() const { return checks_; }
  long failures() const { return failures_; }
  long runs() const { return runs_; }

 private:
  Outputs read() const {
    return Outputs{dut_->code,   static_cast<bool>(dut_->half),    static_cast<bool>(dut_->pre),
                   static_cast<bool>(dut_->integ), static_cast<bool>(dut_->strobe),
                   static_cast<bool>(dut_->bias_on), static_cast<bool>(dut_->done),
                   static_cast<bool>(dut_->cal_err), static_cast<bool>(dut_->az)};
  }

  // The replica decides only at the last cycle of a bit, so comp is random elsewhere
  bool next_comp() {
    const Outputs want = model_.expected();
    const int cycle = model_.edges() - SyncEdges - BiasCycles;
    if (want.bias_on && !want.done && cycle >= 0 && cycle % BitCycles == BitCycles - 1)
      return conductance(dut_->code) > target_;
    return random_() & 1;
  }

  void rise() {
    const bool comp = next_comp();
    dut_->comp = comp;
    dut_->eval();
    context_->timeInc(1);
    dut_->clk = 1;
    dut_->eval();
    model_.edge(dut_->en && dut_->bias_ok, comp);
    if (dut_->done && done_edge_ < 0) done_edge_ = model_.edges();
    compare("rising edge");
  }

  void fall() {
    context_->timeInc(1);
    dut_->clk = 0;
    dut_->eval();
    compare("falling edge");
  }

  void compare(const char* when) {
    const Outputs want = model_.expected();
    const Outputs out = read();
    const int edge = model_.edges();
    expect(out.code == want.code, when, "edge %d code %d, expected %d", edge, out.code, want.code);
    expect(out.half == want.half, when, "edge %d half %d", edge, out.half);
    expect(out.pre == want.pre, when, "edge %d pre %d", edge, out.pre);
    expect(out.integ == want.integ, when, "edge %d integ %d", edge, out.integ);
    expect(out.strobe == want.strobe, when, "edge %d strobe %d", edge, out.strobe);
    expect(out.bias_on == want.bias_on, when, "edge %d bias_on %d", edge, out.bias_on);
    expect(out.done == want.done, when, "edge %d done %d", edge, out.done);
    expect(out.cal_err == want.cal_err, when, "edge %d cal_err %d", edge, out.cal_err);
    expect(out.az == want.az, when, "edge %d az %d", edge, out.az);
  }

  template <typename... Args>
  void expect(bool ok, const char* label, const char* format, Args... args) {
    ++checks_;
    if (ok) return;
    ++failures_;
    if (failures_ > MaxReported) return;
    std::printf("FAIL %s (target %.5f): ", label, target_);
    std::printf(format, args...);
    std::printf("\n");
  }

  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vcal_sar> dut_;
  Model model_;
  std::mt19937 random_;
  double target_ = 0.0;
  int done_edge_ = -1;
  long checks_ = 0;
  long failures_ = 0;
  long runs_ = 0;
};

// Targets across the range, on every code, between codes and beyond both ends
std::vector<double> targets() {
  std::vector<double> list;
  const double low = conductance(0);
  const double high = conductance(63);
  list.push_back(low * 0.95);
  list.push_back(std::nextafter(low, 0.0));
  list.push_back(high * 1.05);
  list.push_back(std::nextafter(high, 10.0));
  for (int code = 0; code < 64; ++code) {
    list.push_back(conductance(code));
    list.push_back(conductance(code + 0.5));
  }
  std::mt19937 random(7);
  std::uniform_real_distribution<double> spread(low * 0.97, high * 1.03);
  for (int i = 0; i < 100; ++i) list.push_back(spread(random));
  return list;
}

// Calibrate from reset with en rising in the low half of the clock
void calibrate(Bench& bench, double target, const char* label) {
  bench.set_target(target);
  bench.set_inputs(false, true);
  bench.run(3);
  bench.check_reset(label);
  bench.set_inputs(true, true);
  bench.run(DoneEdge + 10);
  bench.check_result(label);
}

}  // namespace

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  Bench bench;

  // Sweep targets
  std::printf("logic bench: target sweep\n");
  bench.start(false, true);
  for (double target : targets()) calibrate(bench, target, "target sweep");

  // Drop en at points through the sequence
  std::printf("logic bench: en dropped mid-run\n");
  const int drops[] = {1, 2, 3, 20, 41, 42, 43, 50, 51, 52, 53, 54, 55, 56, 80, 119, 120, 121, 150};
  int index = 0;
  for (int edge : drops) {
    bench.set_target(conductance(11 + 4 * (index++ % 12) + 0.3));
    bench.set_inputs(true, true);
    bench.run(edge);
    bench.set_inputs(false, true);
    bench.check_reset("en dropped");
    bench.run(2);
    calibrate(bench, conductance(60 - 3 * (index % 19) + 0.7), "restart after en drop");
  }

  // Drop bias_ok mid-run
  std::printf("logic bench: bias_ok dropped mid-run\n");
  for (int edge : {1, 30, 60, 100, 125}) {
    bench.set_inputs(true, true);
    bench.run(edge);
    bench.set_inputs(true, false);
    bench.check_reset("bias_ok dropped");
    bench.run(4);
    calibrate(bench, conductance(edge % 64 + 0.5), "restart after bias_ok drop");
  }

  // Pulse en low between two clock edges
  std::printf("logic bench: short en pulse\n");
  bench.set_target(conductance(25.5));
  bench.set_inputs(true, true);
  bench.run(70);
  bench.set_inputs(false, true);
  bench.check_reset("short en pulse");
  bench.set_inputs(true, true);
  bench.run(DoneEdge + 5);
  bench.check_result("short en pulse");

  // Power up with en high and bias_ok late
  std::printf("logic bench: en high from time 0\n");
  for (double target : {conductance(3.5), conductance(47.5)}) {
    bench.start(true, false);
    bench.set_target(target);
    bench.run(25);
    bench.check_reset("bias_ok late");
    bench.set_inputs(true, true);
    bench.run(DoneEdge + 10);
    bench.check_result("bias_ok late");
  }

  std::printf("logic bench finished: %ld runs, %ld checks, %ld failed\n", bench.runs(), bench.checks(),
              bench.failures());
  return 0;
}
