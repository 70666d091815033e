#include "closed.hpp"

#include "Vyanvel_ctrl.h"
#include "Vyanvel_ctrl_yanvel_sequencer.h"
#include "verilated.h"

#include <cmath>
#include <cstdint>
#include <string>

namespace model {

struct Logic::Model {
    VerilatedContext context;
    Vyanvel_ctrl top{&context};
};

Logic::Logic() : top(std::make_unique<Model>()) {}

Logic::~Logic()
{
    top->top.final();
}

void Logic::reset()
{
    auto& t = top->top;
    t.clk = 0;
    t.rst_n = 0;
    t.early = t.late = t.low = t.high = t.harmonic = t.lost = 0;
    t.reg_we = t.reg_re = 0;
    t.reg_addr = 0;
    t.reg_wdata = 0;
    t.eval();
}

void Logic::release()
{
    top->top.rst_n = 1;
    top->top.eval();
}

Controls Logic::outputs() const
{
    const auto& t = top->top;
    Controls controls;
    controls.band = t.band;
    controls.en = t.en;
    controls.pump_en = t.pump_en;
    controls.preset = t.preset;
    controls.presethi = t.presethi;
    controls.pfd_rst = t.pfd_rst;
    controls.launch_rst = t.launch_rst;
    return controls;
}

Controls Logic::clock(const Flags& flags, bool lost)
{
    auto& t = top->top;
    t.early = flags.early;
    t.late = flags.late;
    t.low = flags.low;
    t.high = flags.high;
    t.harmonic = flags.harmonic;
    t.lost = lost;
    t.reg_we = 0;
    if (!writes.empty() && t.rst_n) {
        t.reg_we = 1;
        t.reg_addr = writes.front().address;
        t.reg_wdata = writes.front().data;
        writes.erase(writes.begin());
    }
    t.eval();
    t.clk = 1;
    t.eval();

    // the edge recharges the monitor just after the logic has been clocked
    t.clk = 0;
    t.reg_we = 0;
    t.lost = 0;
    t.eval();
    return outputs();
}

Controls Logic::lose(bool lost)
{
    top->top.lost = lost;
    top->top.eval();
    return outputs();
}

int Logic::read(int address)
{
    top->top.reg_addr = address;
    top->top.eval();
    return top->top.reg_rdata;
}

bool Logic::lock() const
{
    return top->top.lock;
}

bool Logic::cal_fail() const
{
    return top->top.cal_fail;
}

namespace {

int trim_code(std::uint64_t codes, int phase)
{
    if (phase < 1 || phase > 10)
        throw Error("no trim of phase " + std::to_string(phase));
    return static_cast<int>(codes >> (6 * (phase - 1)) & 0x3f);
}

}

int Logic::trim_rise(int phase) const
{
    return trim_code(top->top.trim_rise, phase);
}

int Logic::trim_fall(int phase) const
{
    return trim_code(top->top.trim_fall, phase);
}

namespace {

// the sequencer's preset time, public in the Verilated logic
constexpr int preset_hold = Vyanvel_ctrl_yanvel_sequencer::PRESET_CYCLES;

// band moves and how the filter's preset covers them, edge by edge
class PlateWatch {
public:
    explicit PlateWatch(Run& run) : run(run) {}

    void edge(const Controls& before, const Controls& after)
    {
        if (after.band != before.band) {
            run.moves.push_back({before.band, after.band});
            if (!before.preset || !after.preset)
                ++run.unguarded_moves;
            held = after.preset ? 0 : -1;
            return;
        }
        if (held < 0)
            return;
        if (after.preset)
            ++held;
        else {
            if (held < preset_hold)
                ++run.short_presets;
            held = -1;
        }
    }

private:
    Run& run;
    int held = -1; // edges with preset kept since the last move, -1 once it has fallen
};

double period_at(const Scenario& scenario, double time)
{
    const bool changed = time >= scenario.change_at && time - scenario.change_at < scenario.change_for;
    return 1 / (changed ? scenario.fref_after : scenario.fref);
}

// the reference's next rising edge after one at previous
double next_edge(const Scenario& scenario, double previous)
{
    double next = previous + period_at(scenario, previous);
    if (next >= scenario.stop_at && next < scenario.stop_at + scenario.stop_for)
        next = scenario.stop_at + scenario.stop_for;
    return next;
}

}

// Reset is held over the first two reference edges and released a quarter period after the
// second, which is time zero; the register writes go in on the edges that follow.
Run run_closed(const Fit& fit, const Scenario& scenario)
{
    need_full(fit, "a run with the logic");
    Loop loop(fit);
    loop.start(scenario.start_vctrl);
    loop.delay_scale = [&](double t) {
        return t > scenario.drift_at ? 1 + scenario.drift_rate * (std::min(t, scenario.drift_until) - scenario.drift_at)
                                     : 1.0;
    };

    Run run;
    PlateWatch plates(run);
    Logic logic;
    logic.reset();
    loop.controls = Controls{};
    loop.controls.pump_en = false;
    loop.controls.pfd_rst = true;
    loop.controls.launch_rst = true;

    const double period = 1 / scenario.fref;
    double edge = -2 * period - period / 4;
    for (int n = 0; n < 2; ++n) {
        edge += period;
        loop.advance(edge);
        const Controls before = loop.controls;
        loop.controls = logic.clock(loop.flags(edge), false);
        plates.edge(before, loop.controls);
        loop.reference_edge(edge);
    }
    loop.advance(0);
    logic.release();

    if (scenario.force_band >= 0) {
        logic.write(2, scenario.force_band);
        logic.write(0, 0x03);
    }
    if (scenario.start_band >= 0)
        logic.write(1, scenario.start_band);

    bool overridden = false;
    bool released = false;
    bool lost = false;
    bool skipped = false;
    bool delayed = false;
    double grid = edge;
    while (true) {
        // edges keep to their grid, one of them missing or late where the scenario asks
        grid = next_edge(scenario, grid);
        if (!skipped && grid >= scenario.skip_at) {
            skipped = true;
            grid = next_edge(scenario, grid);
        }
        double next = grid;
        if (!delayed && grid >= scenario.late_at) {
            delayed = true;
            next += scenario.late_by;
        }
        if (next > scenario.end)
            break;

        // reference monitor, recharged by both edges of a 50% reference
        const double fall = edge + period_at(scenario, edge) / 2;
        for (const auto& [from, to] : {std::pair{edge, std::min(fall, next)}, std::pair{fall, next}}) {
            if (from >= next || to - from <= fit.monitor_lost)
                continue;
            loop.advance(from + fit.monitor_lost);
            const bool locked = logic.lock();
            loop.controls = logic.lose(true);
            run.lost_at.push_back(loop.time);
            if (locked && !logic.lock())
                run.dropped.push_back(loop.time);
            lost = true;
            if (to < next) {
                loop.advance(to);
                loop.controls = logic.lose(false);
                lost = false;
            }
        }
        if (!overridden && next >= scenario.override_at) {
            logic.write(2, scenario.override_band);
            logic.write(0, 0x03);
            overridden = true;
        }
        if (!released && next >= scenario.release_at) {
            logic.write(0, 0x01);
            released = true;
        }
        loop.advance(next);
        const Flags flags = loop.flags(next);
        const bool locked = logic.lock();
        const Controls before = loop.controls;
        loop.controls = logic.clock(flags, lost);
        plates.edge(before, loop.controls);
        loop.reference_edge(next);
        edge = next;
        if (locked && !logic.lock())
            run.dropped.push_back(edge);

        Sample sample;
        sample.time = edge;
        sample.band = loop.controls.band;
        sample.lock = logic.lock();
        sample.cal_fail = logic.cal_fail();
        sample.preset = loop.controls.preset;
        sample.presethi = loop.controls.presethi;
        sample.pump_en = loop.controls.pump_en;
        sample.lost = lost;
        sample.vctrl = loop.vctrl;
        sample.error = loop.compares.empty() ? NAN : loop.compares.back().error;
        sample.early = flags.early;
        sample.late = flags.late;
        sample.harmonic = flags.harmonic;
        sample.status = logic.read(4);
        run.trace.push_back(sample);
        lost = false;

        if (sample.lock && run.lock_time == never) {
            run.lock_time = edge;
            if (scenario.stop_at_lock)
                break;
        }
    }
    return run;
}

}
