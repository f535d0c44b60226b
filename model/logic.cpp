#include "logic.hpp"

#include "Vyt_logic.h"
#include "verilated.h"

#include <stdexcept>

namespace yt {

namespace {

#ifdef YT_REGISTER_PORT
// doc/registers.md
constexpr int RATIO_ADDRESS = 0x0;
constexpr int RATIO_RESET = 5888;
constexpr int SYNCHRONISER_CYCLES = 3;
#endif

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
    top_->final();
}

void Logic::record(const std::string& path)
{
    ports_.reset(std::fopen(path.c_str(), "w"));
    if (!ports_)
        throw std::runtime_error("cannot write " + path);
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
    if (ports_) {
        std::fprintf(ports_.get(), "%x %x %x", unsigned(top_->rst_n), unsigned(top_->state), unsigned(top_->count));
#ifdef YT_REGISTER_PORT
        std::fprintf(ports_.get(), " %x %x %x %x %x %x %x %x %x %x", unsigned(top_->reg_sel), unsigned(top_->reg_write),
                     unsigned(top_->reg_addr), unsigned(top_->reg_wdata), unsigned(top_->preset_en),
                     unsigned(top_->preset_mode), unsigned(top_->preset_coarse), unsigned(top_->preset_fine),
                     unsigned(top_->preset_ratio), unsigned(top_->preset_pvt));
#endif
    }
    top_->clk = 1;
    settle();
    if (ports_) {
        std::fprintf(ports_.get(), " %x %x %x %x %x %x %x %x %x %x", unsigned(top_->coarse), unsigned(top_->therm),
                     unsigned(top_->lsb), unsigned(top_->fine), unsigned(top_->pvt), unsigned(top_->mode),
                     unsigned(top_->bias_en), unsigned(top_->ring_en), unsigned(top_->count_en), unsigned(top_->locked));
#ifdef YT_REGISTER_PORT
        std::fprintf(ports_.get(), " %x %x %x %x", unsigned(top_->lock_lost), unsigned(top_->search_failed),
                     unsigned(top_->update), unsigned(top_->reg_rdata));
#endif
        std::fprintf(ports_.get(), "\n");
        if (std::ferror(ports_.get()))
            throw std::runtime_error("the port record could not be written");
    }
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
