#include "logic.hpp"

#include <deque>
#include <stdexcept>
#include <utility>

#include "Vpll_ctrl.h"
#include "verilated.h"

namespace pll::loop {

struct Logic::Model {
    VerilatedContext context;
    Vpll_ctrl top{&context};
    std::deque<std::pair<int, int>> writes;
};

Logic::Logic() : model_(std::make_unique<Model>()) {
    auto& top = model_->top;
    top.clk = 0;
    top.rst_n = 0;
    top.div = 0;
    top.win = 0;
    top.bb = 0;
    top.lost = 0;
    top.early = 0;
    top.warm_start = 0;
    top.addr = 0;
    top.wdata = 0;
    top.we = 0;
    top.eval();
}

Logic::~Logic() { model_->top.final(); }

void Logic::reset() {
    auto& top = model_->top;
    top.rst_n = 0;
    top.eval();
    for (int edge = 0; edge < 2; ++edge) {
        top.clk = 1;
        top.eval();
        top.clk = 0;
        top.eval();
    }
    top.rst_n = 1;
    top.eval();
}

void Logic::clock(const LogicInputs& inputs) {
    auto& top = model_->top;
    top.win = inputs.win;
    top.bb = inputs.bb;
    top.lost = inputs.lost;
    top.early = inputs.early;
    bool writing = top.rst_n && !model_->writes.empty();
    if (writing) {
        top.addr = model_->writes.front().first;
        top.wdata = model_->writes.front().second;
        top.we = 1;
        model_->writes.pop_front();
    }
    top.clk = 1;
    top.eval();
    top.clk = 0;
    top.eval();

    // The status register is read with addr at 0
    if (writing || top.we || top.addr) {
        top.we = 0;
        top.addr = 0;
        top.eval();
    }
}

int Logic::read(int address) {
    auto& top = model_->top;
    if (top.we) throw std::logic_error("logic: register read while a write waits for its edge");
    top.addr = address & 7;
    top.eval();
    int value = top.rdata;
    top.addr = 0;
    top.eval();
    return value;
}

void Logic::write(int address, int value) {
    auto& top = model_->top;
    top.addr = address & 7;
    top.wdata = value & 0xff;
    top.we = 1;
    top.eval();
}

void Logic::set_warm_start(bool high) {
    model_->top.warm_start = high;
    model_->top.eval();
}

void Logic::hold_reset(bool held) {
    model_->top.rst_n = !held;
    model_->top.eval();
}

void Logic::queue_write(int address, int data) {
    if (address < 0 || address > 7 || data < 0 || data > 255) throw std::runtime_error("logic: register write out of range");
    model_->writes.emplace_back(address, data);
}

void Logic::divider_edge() {
    auto& top = model_->top;
    top.div = 1;
    top.eval();
    top.div = 0;
    top.eval();
}

LogicOutputs Logic::outputs() const {
    auto& top = model_->top;
    LogicOutputs out;
    out.band = top.band;
    out.icp = top.icp;
    out.line_code = (top.coarse << 6) | top.trim;
    out.sel = top.sel;
    out.force_level = top.force_level;
    out.rnd_en = top.rnd_en;
    out.trim_mode = top.trim_mode;
    out.lock = top.lock;

    // The status register, read with addr left at 0
    out.state = (top.rdata >> 2) & 0xf;
    out.band_fail = (top.rdata >> 6) & 1;
    out.trim_fail = (top.rdata >> 7) & 1;
    return out;
}

}  // namespace pll::loop
