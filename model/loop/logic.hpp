// The Verilated pll_ctrl behind a plain interface
#pragma once
#include <memory>

namespace pll::loop {

// Register addresses and control bits of the logic's port
constexpr int register_control = 2, register_codes = 3, register_trim = 4;
constexpr int control_rnd_allow = 1 << 1, control_track = 1 << 2, control_band_override = 1 << 3,
              control_icp_override = 1 << 4, control_trim_override = 1 << 5;

struct LogicInputs {
    bool win = false, bb = false, lost = false, early = false;
};

struct LogicOutputs {
    int band = 0, icp = 0, line_code = 0, sel = 0, force_level = 0;
    bool rnd_en = false, trim_mode = false, lock = false;
    int state = 0;
    bool band_fail = false, trim_fail = false;
};

class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    // Holds rst_n low over two reference edges, then releases it
    void reset();

    // One reference edge with the inputs as they stand just before it
    void clock(const LogicInputs& inputs);

    // One divider edge (the Gray counter's clock)
    void divider_edge();

    // The warm_start pin
    void set_warm_start(bool high);

    // rst_n held low, or released, over the reference edges that follow
    void hold_reset(bool held);

    // A register write on a later reference edge out of reset, one an edge in the order given
    void queue_write(int address, int data);

    LogicOutputs outputs() const;

    // Register port. A read is combinational and leaves the port on the status register. A write
    // is taken by the next reference edge, and the port is released after it.
    int read(int address);
    void write(int address, int value);

private:
    struct Model;
    std::unique_ptr<Model> model_;
};

}  // namespace pll::loop
