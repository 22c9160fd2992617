#include "controller.hpp"

#include "Vshoclk_ctrl.h"
#include "verilated.h"

namespace model {

namespace {

class VerilatedController : public Controller {
public:
    VerilatedController() : context_(new VerilatedContext), top_(new Vshoclk_ctrl(context_.get())) {}

    ~VerilatedController() override { top_->final(); }

    void evaluate(const ControllerInputs& in) override
    {
        top_->pclk = in.pclk;
        top_->presetn = in.presetn;
        top_->psel = in.psel;
        top_->penable = in.penable;
        top_->pwrite = in.pwrite;
        top_->paddr = in.paddr & 0x3fu;
        top_->pwdata = in.pwdata;
        top_->ref = in.ref;
        top_->fb = in.fb;
        top_->win = in.win;
        top_->eval();
    }

    ControlPins pins() const override
    {
        ControlPins p;
        p.band = top_->band;
        p.trim = top_->trim;
        p.ratio = top_->ratio;
        p.load = top_->load;
        p.cp_en = top_->cp_en;
        p.pre_en = top_->pre_en;
        p.pre_sel = top_->pre_sel;
        p.rst = top_->rst;
        p.clk_en = top_->clk_en;
        p.pd = top_->pd;
        p.lock = top_->lock;
        p.irq = top_->irq;
        return p;
    }

    BusReply reply() const override
    {
        BusReply r;
        r.prdata = top_->prdata;
        r.pready = top_->pready;
        r.pslverr = top_->pslverr;
        return r;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vshoclk_ctrl> top_;
};

}

std::unique_ptr<Controller> make_verilated_controller()
{
    return std::make_unique<VerilatedController>();
}

}
