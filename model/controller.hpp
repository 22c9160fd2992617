#pragma once

#include <cstdint>
#include <memory>

namespace model {

struct ControllerInputs {
    bool pclk = false;
    bool presetn = false;
    bool psel = false;
    bool penable = false;
    bool pwrite = false;
    unsigned paddr = 0;
    std::uint32_t pwdata = 0;
    bool ref = false;
    bool fb = false;
    bool win = false;
};

// the analog controls and status pins, as shoclk_ctrl drives them
struct ControlPins {
    unsigned band = 0;
    unsigned trim = 0;
    unsigned ratio = 12;
    bool load = false;
    bool cp_en = false;
    bool pre_en = false;
    unsigned pre_sel = 0;
    bool rst = true;
    bool clk_en = false;
    bool pd = true;
    bool lock = false;
    bool irq = false;
};

struct BusReply {
    std::uint32_t prdata = 0;
    bool pready = true;
    bool pslverr = false;
};

class Controller {
public:
    virtual ~Controller() = default;

    // Sets every input and settles the logic. Clocks are inputs like any other, so a call that
    // changes pclk, ref or fb is that clock's edge.
    virtual void evaluate(const ControllerInputs& inputs) = 0;
    virtual ControlPins pins() const = 0;
    virtual BusReply reply() const = 0;
};

// shoclk_ctrl as Verilator builds it
std::unique_ptr<Controller> make_verilated_controller();

}
