// ----------------------------------------------------------------------------
// loop.hpp : event-driven loop around the Verilated hammock_ctrl
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <vector>

#include "params.hpp"
#include "plant.hpp"

class Vhammock_ctrl;
class VerilatedContext;

namespace hammock::model {

// Outputs of hammock_ctrl
struct Outputs {
    int band = 0;
    int trim = 0;
    int ratio = 0;
    bool cpen = false;
    bool hi = false;
    bool pre = false;
    bool gate = false;
    bool lock = false;
    bool stall = false;
    bool cal_fail = false;
    bool sdo = false;
};

// One CKR rising edge as the bench sees it
struct Edge {
    long index = 0;               // counted from the first edge after enable
    double time = 0.0;
    Judgement judgement;          // made at this edge
    bool gated = true;            // outdiv's GATED at this edge
    Outputs before;               // logic outputs during the period that ended
    Outputs after;
    double vctrl = 0.0;           // after this edge's pump charge
    double freq = 0.0;            // LC frequency of the period that starts
};

struct SerialFrame {
    bool write = false;
    int address = 0;
    int data = 0;
};

class Loop {
public:
    Loop(const Params& params, std::uint64_t seed, int fuse_trim, int ratio_pin = 0, Faults faults = {});
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    // Pins
    void set_enable(bool en, bool rst_n);
    void set_faults(const Faults& faults) { plant_.set_faults(faults); }
    void set_sck_period(double seconds) { sck_period_ = seconds; }
    void set_frame_phase(double cycles);
    void write_register(int address, int data);
    void read_register(int address);
    bool serial_busy() const { return !serial_.empty(); }
    const std::vector<int>& reads() const { return reads_; }

    // Running
    void run_until(double time);
    bool run_edges(long count);
    std::function<void(const Edge&)> on_edge;

    Plant& plant() { return plant_; }
    const Params& params() const { return params_; }
    Outputs outputs() const;
    double time() const { return time_; }
    long edges() const { return edge_index_; }
    bool ckr_running() const { return next_rise_ >= 0.0; }
    bool gated() const;
    double gated_time() const { return gated_time_; }

private:
    struct PinEvent {
        double time;
        int csn, sck, sdi;        // -1 leaves a pin as it is
        int sample_bit;           // sdo bit sampled at this event, -1 for none
        bool read_end;
    };

    enum class Step { sample, load, answer };

    // outdiv's gate synchroniser and frame load, one event each
    struct DividerEvent {
        double time;
        Step step;
        bool gated;
    };

    double next_event() const;
    void advance(double time);
    void rise();
    void fall();
    void serial_event();
    void divider_event();
    void queue_divider(const DividerEvent& event);
    void queue_frame_edges(double period);
    void queue_frame(const SerialFrame& frame);
    void eval();

    Params params_;
    Plant plant_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vhammock_ctrl> logic_;

    double time_ = 0.0;
    double relaxed_to_ = 0.0;
    bool bias_ = false;
    double next_rise_ = -1.0;
    double next_fall_ = -1.0;
    double last_rise_ = -1.0;
    long edge_index_ = 0;
    Controls controls_;

    std::vector<DividerEvent> divider_;
    double frame_phase_ = 20.5;
    bool gate_first_ = false;
    bool gate_second_ = false;
    bool selected_ = false;
    double gated_time_ = -1.0;

    double sck_period_ = 100e-9;
    std::deque<PinEvent> serial_;
    std::vector<int> reads_;
    int read_word_ = 0;
};

}  // namespace hammock::model
