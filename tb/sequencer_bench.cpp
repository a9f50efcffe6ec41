// Self-checking Verilator bench of the power-up sequencer

#include <cstdio>
#include <memory>
#include <string>

#include "Vzapcap_sequencer.h"
#include "Vzapcap_sequencer___024root.h"
#include "verilated.h"

namespace {

enum Phase { OFF, BIAS, SETTLE, WAIT, READY };

constexpr int STATE_CODES = 8;
constexpr int COUNT_VALUES = 64;
constexpr int SETTLE_COUNTS = 16;
constexpr int SYNC_VALUES = 4;
constexpr int REPORTED_MISMATCHES = 20;

struct Controls {
    bool pd;
    bool park;
    bool settle;
    bool ready;
};

// Mode table, with PD, PARK and SETTLE as the switches see them (high closes or powers down)
const Controls mode_table[] = {
    {true, true, true, false},
    {false, true, true, false},
    {false, false, true, false},
    {false, false, false, false},
    {false, false, false, true},
};

int phase_length(int phase, int settle_count)
{
    switch (phase) {
    case BIAS:   return 4;
    case SETTLE: return 24 + settle_count;
    case WAIT:   return 8;
    default:     return 1;
    }
}

// Reference model
// The model keeps a phase code and the cycles left after the current one, the same pair
// that the RTL keeps in its state and count flops, so both can start from any value.
class Model {
public:
    void disable()
    {
        phase = OFF;
        remaining = 0;
        first_stage = false;
        second_stage = false;
        outputs_known = true;
    }

    void start(int code, int count, int sync)
    {
        phase = code;
        remaining = count;
        first_stage = sync & 1;
        second_stage = sync & 2;
        outputs_known = false;
    }

    void clock(bool enable, int settle_count)
    {
        if (!enable) {
            disable();
            return;
        }

        bool enabled = second_stage;
        second_stage = first_stage;
        first_stage = true;
        outputs_known = true;

        if (!on_sequence()) {
            phase = OFF;
            remaining = 0;
            return;
        }

        if (phase == OFF) {
            if (enabled) enter(BIAS, settle_count);
        } else if (phase != READY) {
            if (remaining > 0) remaining--;
            else enter(phase + 1, settle_count);
        }
    }

    bool known() const { return outputs_known; }
    Controls outputs() const { return mode_table[phase]; }

private:
    // Longest hold of each phase, SETTLE at the largest SETTLE_COUNT
    bool on_sequence() const
    {
        switch (phase) {
        case OFF:
        case READY:  return remaining == 0;
        case BIAS:   return remaining < phase_length(BIAS, 0);
        case SETTLE: return remaining < phase_length(SETTLE, SETTLE_COUNTS - 1);
        case WAIT:   return remaining < phase_length(WAIT, 0);
        default:     return false;
        }
    }

    void enter(int next, int settle_count)
    {
        phase = next;
        remaining = phase_length(next, settle_count) - 1;
    }

    int phase = OFF;
    int remaining = 0;
    bool first_stage = false;
    bool second_stage = false;
    bool outputs_known = true;
};

class Bench {
public:
    Bench()
        : context(new VerilatedContext), sequencer(new Vzapcap_sequencer(context.get()))
    {
        sequencer->clk = 0;
        sequencer->en = 0;
        sequencer->settle_count = 0;
        sequencer->eval();
        model.disable();
    }

    ~Bench() { sequencer->final(); }

    void describe(const std::string& text) { label = text; }

    void set_settle_count(int value)
    {
        settle_count = value;
        sequencer->settle_count = value;
        sequencer->eval();
    }

    // EN changes between clock edges, with CLK high or low
    void set_enable(bool level)
    {
        sequencer->en = level;
        sequencer->eval();
        if (!level) {
            model.disable();
            compare("EN fell");
        }
    }

    void rise()
    {
        sequencer->clk = 1;
        sequencer->eval();
        model.clock(sequencer->en, settle_count);
        edges++;
        compare("edge " + std::to_string(edges));
    }

    void fall()
    {
        sequencer->clk = 0;
        sequencer->eval();
    }

    void cycles(int count)
    {
        for (int cycle = 0; cycle < count; cycle++) {
            rise();
            fall();
        }
    }

    // Writes the state, count and synchroniser flops through Verilator's public access.
    // The output flops are set to READY with every switch open, the worst case for a
    // random power-up, and must be rewritten on the first edge.
    void deposit(int code, int count, int sync)
    {
        auto* root = sequencer->rootp;
        root->zapcap_sequencer__DOT__state = code;
        root->zapcap_sequencer__DOT__count = count;
        root->zapcap_sequencer__DOT__enable_sync = sync;
        root->zapcap_sequencer__DOT__pd_b = 1;
        root->zapcap_sequencer__DOT__park_b = 1;
        root->zapcap_sequencer__DOT__settle_b = 1;
        root->zapcap_sequencer__DOT__ready = 1;
        sequencer->eval();
        model.start(code, count, sync);
        edges = 0;
    }

    void restart() { edges = 0; }

    int edge_count() const { return edges; }

    bool ready() const { return sequencer->ready; }

    Controls controls() const
    {
        return {!sequencer->pd_b, !sequencer->park_b, !sequencer->settle_b, bool(sequencer->ready)};
    }

    void count_failure(const std::string& what)
    {
        failures++;
        if (failures <= REPORTED_MISMATCHES)
            std::fprintf(stderr, "mismatch: %s, %s\n", label.c_str(), what.c_str());
    }

    long failure_count() const { return failures; }
    long comparison_count() const { return comparisons; }

private:
    static std::string bits(const Controls& value)
    {
        std::string text;
        for (bool bit : {value.pd, value.park, value.settle, value.ready}) text += bit ? '1' : '0';
        return text;
    }

    void compare(const std::string& when)
    {
        if (!model.known()) return;
        comparisons++;
        Controls expected = model.outputs();
        Controls seen = controls();
        if (bits(expected) != bits(seen))
            count_failure(when + ": PD PARK SETTLE READY expected " + bits(expected) + ", seen "
                          + bits(seen));
    }

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vzapcap_sequencer> sequencer;
    Model model;
    std::string label;
    int settle_count = 0;
    int edges = 0;
    long failures = 0;
    long comparisons = 0;
};

int wake_length(int settle_count) { return 2 + 1 + 4 + 24 + settle_count + 8; }

// Legal wake-up
// Besides the model, each control edge is checked against the cycle sums of the mode table,
// so a model that drifts together with the RTL still fails.
void check_wake_up(Bench& bench, int settle_count)
{
    bench.describe("wake-up, SETTLE_COUNT " + std::to_string(settle_count));
    bench.set_settle_count(settle_count);
    bench.set_enable(false);
    bench.cycles(3);
    bench.set_enable(true);
    bench.restart();

    int milestones[] = {2 + 1, 2 + 1 + 4, 2 + 1 + 4 + 24 + settle_count, wake_length(settle_count)};
    const char* names[] = {"PD", "PARK", "SETTLE", "READY"};
    int seen[] = {-1, -1, -1, -1};
    Controls previous = bench.controls();
    while (bench.edge_count() < wake_length(settle_count) + 8) {
        bench.cycles(1);
        Controls now = bench.controls();
        bool changed[] = {now.pd != previous.pd, now.park != previous.park,
                          now.settle != previous.settle, now.ready != previous.ready};
        for (int output = 0; output < 4; output++)
            if (changed[output] && seen[output] < 0) seen[output] = bench.edge_count();
        previous = now;
    }
    for (int output = 0; output < 4; output++)
        if (seen[output] != milestones[output])
            bench.count_failure(std::string(names[output]) + " changed on edge "
                                + std::to_string(seen[output]) + ", table gives "
                                + std::to_string(milestones[output]));
}

// Every start
// We start from each combination of state code, count, synchroniser and SETTLE_COUNT with
// EN high, as an upset or VDDD rising under EN high could leave the flops. From the same
// starts EN is also dropped after a few edges, held low for one edge and raised again.
void check_every_start(Bench& bench)
{
    const int drop_points[] = {0, 1, 2, 5};
    for (int settle_count = 0; settle_count < SETTLE_COUNTS; settle_count++) {
        bench.set_settle_count(settle_count);
        for (int code = 0; code < STATE_CODES; code++) {
            for (int count = 0; count < COUNT_VALUES; count++) {
                for (int sync = 0; sync < SYNC_VALUES; sync++) {
                    std::string start = "start in code " + std::to_string(code) + " count "
                                        + std::to_string(count) + " sync " + std::to_string(sync)
                                        + ", SETTLE_COUNT " + std::to_string(settle_count);
                    bench.describe(start);
                    bench.set_enable(true);
                    bench.deposit(code, count, sync);
                    bench.cycles(wake_length(settle_count) + 12);
                    if (!bench.ready())
                        bench.count_failure("READY still low after "
                                            + std::to_string(bench.edge_count()) + " edges");

                    for (int drop : drop_points) {
                        bench.describe(start + ", EN dropped after " + std::to_string(drop)
                                       + " edges");
                        bench.deposit(code, count, sync);
                        bench.cycles(drop);
                        bench.set_enable(false);
                        bench.cycles(1);
                        bench.set_enable(true);
                        bench.cycles(wake_length(settle_count) + 4);
                    }
                }
            }
        }
    }
}

// EN dropped in every cycle of the sequence
// EN falls with CLK low or high, and rises with CLK low, either before the next edge or
// after two edges.
void check_enable_drops(Bench& bench)
{
    for (int settle_count = 0; settle_count < SETTLE_COUNTS; settle_count++) {
        bench.set_settle_count(settle_count);
        for (int drop = 0; drop <= wake_length(settle_count) + 2; drop++) {
            for (bool clock_high : {false, true}) {
                for (int held : {0, 2}) {
                    bench.describe("EN dropped after " + std::to_string(drop) + " edges with CLK "
                                   + (clock_high ? "high" : "low") + ", held low "
                                   + std::to_string(held) + " edges, SETTLE_COUNT "
                                   + std::to_string(settle_count));
                    bench.set_enable(false);
                    bench.cycles(2);
                    bench.set_enable(true);
                    bench.cycles(drop);

                    if (clock_high) bench.rise();
                    bench.set_enable(false);
                    if (clock_high) bench.fall();
                    bench.cycles(held);
                    bench.set_enable(true);
                    bench.cycles(wake_length(settle_count) + 4);
                }
            }
        }
    }
}

}  // namespace

int main(int argc, char** argv)
{
    Verilated::commandArgs(argc, argv);
    Bench bench;

    for (int settle_count = 0; settle_count < SETTLE_COUNTS; settle_count++)
        check_wake_up(bench, settle_count);
    check_every_start(bench);
    check_enable_drops(bench);

    // A bench that compared nothing has not run
    if (bench.comparison_count() == 0) {
        std::fprintf(stderr, "no output was compared\n");
        return 2;
    }

    std::printf("failures = %ld\n", bench.failure_count());
    return 0;
}
