#include "logic.hpp"

#include "Vyt_logic.h"
#include "verilated.h"
#include "verilated_vcd_c.h"

#include <cstdint>
#include <stdexcept>

namespace yt {

namespace {

#ifdef YT_REGISTER_PORT
// doc/registers.md
constexpr int RATIO_ADDRESS = 0x0;
constexpr int RATIO_RESET = 5888;
constexpr int SYNCHRONISER_CYCLES = 3;
#endif

// the 40 MHz reference in the VCD's 1 ps steps (the RTL's timescale): the inputs change at the
// period's start and clk rises half a period later
constexpr long long VCD_PERIOD_PS = 25000;

}  // namespace

Logic::Logic(int ratio, const Preset& preset)
    : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vyt_logic>(context_.get()))
{
    top_->clk = 0;
    top_->rst_n = 0;
    top_->state = 0b100;
    top_->count = 0;
    top_->preset_en = preset.enable;
    top_->preset_mode = preset.mode;
    top_->preset_coarse = preset.coarse;
    top_->preset_fine = preset.fine;
    top_->preset_pvt = preset.pvt;
#ifdef YT_REGISTER_PORT
    top_->reg_sel = 0;
    top_->reg_write = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;
    top_->preset_ratio = ratio;
    // without the preset strap RATIO resets to 23.0, and the ratio is written once reset is over
    if (!preset.enable && ratio != RATIO_RESET)
        write_ratio(ratio);
#else
    top_->ratio = ratio;
#endif
    settle();
}

Logic::~Logic()
{
    if (vcd_ && edges_ > record_from_)
        vcd_->dump(static_cast<uint64_t>(VCD_PERIOD_PS * (edges_ - record_from_)));
    if (vcd_)
        vcd_->close();
    top_->final();
}

void Logic::record(const std::string& path, long long from)
{
    context_->traceEverOn(true);
    vcd_ = std::make_unique<VerilatedVcdC>();
    top_->trace(vcd_.get(), 99);
    vcd_->open(path.c_str());
    if (!vcd_->isOpen())
        throw std::runtime_error("cannot write " + path);
    record_from_ = from;
}

void Logic::settle()
{
    top_->eval();
}

void Logic::reset(bool asserted)
{
    top_->rst_n = asserted ? 0 : 1;
    cycles_in_run_ = asserted ? -1 : 0;
    settle();
}

void Logic::write_register(int address, int data)
{
    pending_.emplace_back(address, data);
}

void Logic::write_ratio(int ratio)
{
#ifdef YT_REGISTER_PORT
    write_register(RATIO_ADDRESS, ratio);
#else
    top_->ratio = ratio;
#endif
}

LogicOutputs Logic::clock(int state, int count)
{
    top_->state = state;
    top_->count = count;
#ifdef YT_REGISTER_PORT
    bool writing = !pending_.empty() && cycles_in_run_ >= SYNCHRONISER_CYCLES;
    top_->reg_sel = writing;
    top_->reg_write = writing;
    top_->reg_addr = writing ? pending_.front().first : 0;
    top_->reg_wdata = writing ? pending_.front().second : 0;
#endif
    top_->clk = 0;
    settle();
    bool recording = vcd_ && edges_ >= record_from_;
    if (recording)
        vcd_->dump(static_cast<uint64_t>(VCD_PERIOD_PS * (edges_ - record_from_)));
    top_->clk = 1;
    settle();
    if (recording)
        vcd_->dump(static_cast<uint64_t>(VCD_PERIOD_PS * (edges_ - record_from_) + VCD_PERIOD_PS / 2));
    ++edges_;
    if (cycles_in_run_ >= 0)
        ++cycles_in_run_;
#ifdef YT_REGISTER_PORT
    if (writing) {
        pending_.pop_front();
        top_->reg_sel = 0;
        top_->reg_write = 0;
        settle();
    }
#endif
    context_->timeInc(25);
    return outputs();
}

LogicOutputs Logic::outputs() const
{
    LogicOutputs out;
    out.coarse = top_->coarse;
    out.fine = top_->fine;
    out.pvt = top_->pvt;
    out.mode = top_->mode;
    out.bias_en = top_->bias_en;
    out.ring_en = top_->ring_en;
    out.count_en = top_->count_en;
    out.locked = top_->locked;
    out.update = top_->update;
#ifdef YT_REGISTER_PORT
    out.lock_lost = top_->lock_lost;
    out.search_failed = top_->search_failed;
#endif
    return out;
}

bool Logic::has_flags()
{
#ifdef YT_REGISTER_PORT
    return true;
#else
    return false;
#endif
}

}  // namespace yt
