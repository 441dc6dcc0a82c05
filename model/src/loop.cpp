// ----------------------------------------------------------------------------
// loop.cpp : event-driven loop around the Verilated hammock_ctrl
// ----------------------------------------------------------------------------
#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "Vhammock_ctrl.h"
#include "verilated.h"

namespace hammock::model {

namespace {

constexpr double kNever = std::numeric_limits<double>::infinity();

// outdiv frame, in LC cycles from its start
constexpr int    kFrameCycles   = 32;
constexpr int    kSampleCycle[] = {4, 12, 20, 28};   // cks rises
constexpr int    kLoadCycle     = 31;                // ckh while every tap is low
constexpr double kGatedDelay    = 0.1e-9;            // ckh to GATED

// kGatedDelay puts the answer to a gate request 3.69 to 13.38 ns after the
// CKR edge at 3.2 GHz over the frame's phases, where outdiv on transistors
// gave 3.7 to 13.4 ns (design review, finding G7).

double earliest(double a, double b) {
    if (a < 0.0) return b;
    if (b < 0.0) return a;
    return std::min(a, b);
}

}  // namespace

// ----------------------------------------------------------------------------
// Set-up
// ----------------------------------------------------------------------------
Loop::Loop(const Params& params, std::uint64_t seed, int fuse_trim, int ratio_pin, Faults faults)
    : params_(params), plant_(params_, seed, faults), context_(std::make_unique<VerilatedContext>()) {
    context_->threads(1);
    logic_ = std::make_unique<Vhammock_ctrl>(context_.get(), "hammock_ctrl");
    logic_->ckr = 0;
    logic_->dec = 0;
    logic_->alive = 0;
    logic_->ph = 0;
    logic_->gated = 1;
    logic_->fuse_trim = fuse_trim & 0x7f;
    logic_->ratio_pin = ratio_pin & 0x3;
    logic_->sck = 0;
    logic_->csn = 1;
    logic_->sdi = 0;

    // Verilator acts on reset edges only, so the pins start high and fall to
    // give the asynchronous reset its edge.
    logic_->en = 1;
    logic_->rst_n = 1;
    eval();
    logic_->en = 0;
    logic_->rst_n = 0;
    eval();
    plant_.set_vctrl(params_.vctrl_min_v);
}

Loop::~Loop() {
    if (logic_) logic_->final();
}

void Loop::eval() {
    logic_->eval();
    Outputs now = outputs();
    controls_.band = now.band;
    controls_.trim = now.trim;
    controls_.cpen = now.cpen;
    controls_.hi = now.hi;
    controls_.pre = now.pre;
}

Outputs Loop::outputs() const {
    Outputs now;
    now.band = logic_->band;
    now.trim = logic_->trim;
    now.ratio = logic_->ratio;
    now.cpen = logic_->cpen;
    now.hi = logic_->hi;
    now.pre = logic_->pre;
    now.gate = logic_->gate;
    now.lock = logic_->lock;
    now.stall = logic_->stall;
    now.cal_fail = logic_->cal_fail;
    now.sdo = logic_->sdo;
    return now;
}

// ----------------------------------------------------------------------------
// Enable and cold start
// ----------------------------------------------------------------------------
// The bias, oscillator and dividers run from en AND rst_n alone, so CKR starts
// start_us after the bias is enabled, whatever the logic does.
void Loop::set_frame_phase(double cycles) {
    if (!(cycles >= 0.0 && cycles < kFrameCycles)) throw std::invalid_argument("frame phase must lie in 0 to 32 cycles");
    frame_phase_ = cycles;
}

bool Loop::gated() const { return logic_->gated; }

void Loop::set_enable(bool en, bool rst_n) {
    advance(time_);
    logic_->en = en;
    logic_->rst_n = rst_n;
    eval();

    bool bias = en && rst_n;
    if (bias && !bias_) {
        next_rise_ = time_ + params_.start_us * 1e-6;
        next_fall_ = -1.0;
        last_rise_ = -1.0;
        plant_.restart_ramps();
    } else if (!bias) {
        next_rise_ = -1.0;
        next_fall_ = -1.0;

        // The LC stops, and only a GATED change already under way completes
        divider_.erase(std::remove_if(divider_.begin(), divider_.end(),
                                      [](const DividerEvent& event) { return event.step != Step::answer; }),
                       divider_.end());
        if (logic_->ckr) {
            logic_->ckr = 0;
            eval();
        }
    }
    bias_ = bias;
}

// ----------------------------------------------------------------------------
// Events
// ----------------------------------------------------------------------------
double Loop::next_event() const {
    double next = earliest(next_rise_, next_fall_);
    if (!serial_.empty()) next = earliest(next, serial_.front().time);
    if (!divider_.empty()) next = earliest(next, divider_.front().time);
    return next < 0.0 ? kNever : next;
}

// PRE acts in continuous time, also while CKR is stopped
void Loop::advance(double time) {
    plant_.relax(controls_, time - relaxed_to_);
    relaxed_to_ = time;
    time_ = time;
}

void Loop::run_until(double time) {
    for (double next = next_event(); next <= time; next = next_event()) {
        advance(next);
        if (next == next_fall_) {
            fall();
        } else if (next == next_rise_) {
            rise();
        } else if (!serial_.empty() && next == serial_.front().time) {
            serial_event();
        } else {
            divider_event();
        }
    }
    advance(time);
}

bool Loop::run_edges(long count) {
    long target = edge_index_ + count;
    while (edge_index_ < target) {
        double next = next_event();
        if (next == kNever) return false;
        run_until(next);
    }
    return true;
}

// The logic's flops sample DEC, ALIVE and PH just before the latch resolves, so
// each edge hands the logic the judgement of the edge before.
void Loop::rise() {
    Edge edge;
    edge.index = edge_index_++;
    edge.time = time_;
    edge.before = outputs();
    edge.gated = logic_->gated;

    double period = last_rise_ < 0.0 ? 0.0 : time_ - last_rise_;
    edge.judgement = plant_.judge(controls_, period);
    last_rise_ = time_;

    logic_->ckr = 1;
    eval();
    edge.after = outputs();

    // The pulse lasts the CKR high phase, long after the logic's outputs
    // settle, so it takes the cpen and HI of this edge.
    plant_.pump(edge.judgement, controls_);
    logic_->dec = edge.judgement.up;
    logic_->alive = edge.judgement.alive;
    logic_->ph = edge.judgement.ramp == Ramp::b;
    eval();

    edge.vctrl = plant_.vctrl();
    edge.freq = plant_.frequency(controls_.band);
    double next_period = kDivide / edge.freq;
    next_fall_ = time_ + 0.5 * next_period;
    next_rise_ = time_ + next_period;
    queue_frame_edges(next_period);
    if (on_edge) on_edge(edge);
}

void Loop::fall() {
    next_fall_ = -1.0;
    logic_->ckr = 0;
    eval();
}

// ----------------------------------------------------------------------------
// Output divider gate
// ----------------------------------------------------------------------------
// div16 and outdiv divide the same LC clock by 32 from their own power-up
// states, so outdiv's frame keeps one phase to CKR for a whole run. The gate
// request passes two flops on cks, and the selection loaded on ckh in the last
// cycle of the frame sets GATED.
void Loop::queue_frame_edges(double period) {
    double cycle = period / kFrameCycles;
    auto at = [&](int frame_cycle) {
        return time_ + std::fmod(frame_cycle - frame_phase_ + kFrameCycles, double(kFrameCycles)) * cycle;
    };
    for (int sample : kSampleCycle) queue_divider({at(sample), Step::sample, false});
    queue_divider({at(kLoadCycle), Step::load, false});
}

void Loop::queue_divider(const DividerEvent& event) {
    auto later = std::upper_bound(divider_.begin(), divider_.end(), event.time,
                                  [](double time, const DividerEvent& queued) { return time < queued.time; });
    divider_.insert(later, event);
}

void Loop::divider_event() {
    DividerEvent event = divider_.front();
    divider_.erase(divider_.begin());
    switch (event.step) {
        case Step::sample:
            gate_second_ = gate_first_;
            gate_first_ = logic_->gate;
            break;
        case Step::load:
            if (gate_second_ != selected_) {
                selected_ = gate_second_;
                queue_divider({time_ + kGatedDelay, Step::answer, !selected_});
            }
            break;
        case Step::answer:
            logic_->gated = event.gated;
            gated_time_ = time_;
            eval();
            break;
    }
}

// ----------------------------------------------------------------------------
// Serial port
// ----------------------------------------------------------------------------
void Loop::write_register(int address, int data) { queue_frame({true, address, data}); }

void Loop::read_register(int address) { queue_frame({false, address, 0}); }

void Loop::serial_event() {
    PinEvent event = serial_.front();
    serial_.pop_front();
    if (event.csn >= 0) logic_->csn = event.csn;
    if (event.sdi >= 0) logic_->sdi = event.sdi;
    if (event.sck >= 0) logic_->sck = event.sck;
    eval();
    if (event.sample_bit >= 0 && logic_->sdo) read_word_ |= 1 << event.sample_bit;
    if (event.read_end) {
        reads_.push_back(read_word_);
        read_word_ = 0;
    }
}

// 16 bits MSB first: write flag, 7-bit address, 8-bit data. SPI mode 0, so
// sdi moves with the falling sck and both sides sample on the rising one. A
// read's data leaves sdo from the falling edge after the eighth rising one.
void Loop::queue_frame(const SerialFrame& frame) {
    double start = (serial_.empty() ? time_ : serial_.back().time) + sck_period_;
    int word = (frame.write ? 1 << 15 : 0) | (frame.address & 0x7f) << 8 | (frame.write ? frame.data & 0xff : 0);

    for (int i = 0; i < 16; ++i) {
        double edge = start + i * sck_period_;
        int bit = (word >> (15 - i)) & 1;
        serial_.push_back({edge, i == 0 ? 0 : -1, 0, bit, -1, false});
        int sample = !frame.write && i >= 8 ? 15 - i : -1;
        serial_.push_back({edge + 0.5 * sck_period_, -1, 1, -1, sample, false});
    }
    double end = start + 16 * sck_period_;
    serial_.push_back({end, -1, 0, 0, -1, false});
    serial_.push_back({end + 0.5 * sck_period_, 1, -1, -1, -1, !frame.write});
}

}  // namespace hammock::model
