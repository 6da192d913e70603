// The Verilated pll_ctrl behind a plain interface
#pragma once
#include <memory>

namespace pll::loop {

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
