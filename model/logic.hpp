// The Verilated loop logic behind one small interface, so the loop does not see its port names
#pragma once

#include <cstdint>
#include <deque>
#include <cstdio>
#include <memory>
#include <string>
#include <utility>

class VerilatedContext;
class Vyt_logic;

namespace yt {

struct LogicOutputs {
    int coarse = 0, fine = 0, pvt = 0, mode = 0;
    bool bias_en = false, ring_en = false, count_en = false;
    bool locked = false, lock_lost = false, search_failed = false, update = false;
};

struct Preset {
    bool enable = false;
    int mode = 1;  // 1 acquire, 2 track
    int coarse = 0, fine = 512, pvt = 4;
};

class Logic {
public:
    Logic(int ratio, const Preset& preset);
    ~Logic();

    void reset(bool asserted);
    // Register writes wait until the reset synchroniser has let the register block go, then go
    // out one a clock edge in the order given.
    void write_register(int address, int data);
    void write_ratio(int ratio);
    // One rising edge of ref with the retimed sampler state and count in front of it
    LogicOutputs clock(int state, int count);
    LogicOutputs outputs() const;

    // From now on, one line at each clock edge into a text file: the inputs in force at the edge and
    // the outputs after it, in hexadecimal, in the order of flow/tb/yt_logic_replay_tb.v, which
    // replays them through the routed netlist
    void record(const std::string& path);

    static bool has_flags();

private:
    void settle();

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vyt_logic> top_;
    std::deque<std::pair<int, int>> pending_;
    int cycles_in_run_ = -1;
    std::unique_ptr<std::FILE, int (*)(std::FILE*)> ports_{nullptr, &std::fclose};
};

}  // namespace yt
