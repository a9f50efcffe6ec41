// Self-checking Verilator bench of the power-up sequencer

#include <cstdint>
#include <cstdio>
#include <memory>
#include <string>
#include <vector>

#include "Vzapcap_sequencer.h"
#include "Vzapcap_sequencer___024root.h"
#include "verilated.h"

namespace {

enum Phase { OFF, BIAS, SETTLE, WAIT, READY, RESTORE_SETTLE, RESTORE_WAIT, HOLD = 8 };

constexpr int STATE_CODES = 16;
constexpr int COUNT_VALUES = 64;
constexpr int OUTSIDE_VALUES = 4;
constexpr int INSIDE_VALUES = 1024;
constexpr int SETTLE_COUNTS = 16;
constexpr int SYNC_VALUES = 4;
constexpr int RESTORE_SYNC_VALUES = 8;
constexpr int OUTSIDE_CYCLES = 2;
constexpr int HOLD_CYCLES = 32;
constexpr int REARM_CYCLES = 512;
constexpr int STEPS_PER_PERIOD = 16;
constexpr int REPORTED_MISMATCHES = 20;

// Synchroniser delay: an input set between edges is first seen by the next state logic on
// the third edge after it.
constexpr int SYNC_EDGES = 3;

struct Controls {
    bool pd;
    bool park;
    bool settle;
    bool ready;
};

// Mode table, with PD, PARK and SETTLE as the switches see them (high closes or powers down)
Controls mode(int phase)
{
    switch (phase) {
    case OFF:            return {true, true, true, false};
    case BIAS:           return {false, true, true, false};
    case SETTLE:
    case RESTORE_SETTLE: return {false, false, true, false};
    case READY:          return {false, false, false, true};
    default:             return {false, false, false, false};
    }
}

int phase_length(int phase, int settle_count)
{
    switch (phase) {
    case BIAS:           return 4;
    case SETTLE:
    case RESTORE_SETTLE: return 24 + settle_count;
    case WAIT:
    case RESTORE_WAIT:   return 8;
    default:             return 1;
    }
}

int wake_length(int settle_count) { return 2 + 1 + 4 + 24 + settle_count + 8; }
int restore_length(int settle_count) { return 24 + settle_count + 8; }

// Flop contents, as the RTL holds them
// Synchroniser bit 0 is the first stage. Bit 2 of restore_sync is the previous level that
// the edge detector compares with.
struct Registers {
    int code = OFF;
    int count = 0;
    int outside = 0;
    int inside = 0;
    bool armed = false;
    bool pending = false;
    int enable_sync = 0;
    int restore_sync = 0;
    int high_sync = 0;
    int low_sync = 0;
};

struct Inputs {
    bool enable = false;
    int settle_count = 0;
    bool restore = false;
    bool out_high = false;
    bool out_low = false;
};

// Reference model
// The model keeps a phase code and the cycles left after the current one, with the window
// counts and flags, the same values that the RTL keeps in its flops, so both can start from
// any value. The armed flag is carried through a restore and says whether its end re-arms.
class Model {
public:
    void disable()
    {
        flops = Registers();
        outputs_known = true;
    }

    void start(const Registers& value)
    {
        flops = value;
        outputs_known = false;
    }

    void clock(const Inputs& inputs)
    {
        if (!inputs.enable) {
            disable();
            return;
        }

        // Levels that the edge samples
        bool enabled = flops.enable_sync & 2;
        bool host = (flops.restore_sync & 2) && !(flops.restore_sync & 4);
        bool outside = (flops.high_sync & 2) || (flops.low_sync & 2);

        flops.enable_sync = ((flops.enable_sync << 1) | 1) & 3;
        flops.restore_sync = ((flops.restore_sync << 1) | int(inputs.restore)) & 7;
        flops.high_sync = ((flops.high_sync << 1) | int(inputs.out_high)) & 3;
        flops.low_sync = ((flops.low_sync << 1) | int(inputs.out_low)) & 3;
        outputs_known = true;

        if (!on_sequence()) {
            clear();
            return;
        }
        step(enabled, host, outside, inputs.settle_count);
    }

    bool known() const { return outputs_known; }
    Controls outputs() const { return mode(flops.code); }

private:
    bool on_sequence() const
    {
        const Registers& r = flops;
        bool window_clear = r.outside == 0 && r.inside == 0;
        int longest_settle = phase_length(SETTLE, SETTLE_COUNTS - 1);
        switch (r.code) {
        case OFF:
            return window_clear && !r.armed && !r.pending && r.count == 0;
        case BIAS:
            return window_clear && !r.armed && !r.pending && r.count < phase_length(BIAS, 0);
        case SETTLE:
            return window_clear && !r.armed && !r.pending && r.count < longest_settle;
        case WAIT:
            return window_clear && !r.armed && r.count < phase_length(WAIT, 0);
        case READY:
            return r.count == 0 && !r.pending && r.outside < OUTSIDE_CYCLES
                   && r.inside < (r.armed ? 1 : REARM_CYCLES) && (r.outside == 0 || r.inside == 0);
        case HOLD:
            return r.count == 0 && !r.pending && !r.armed && r.outside == 0 && r.inside < HOLD_CYCLES;
        case RESTORE_SETTLE:
            return window_clear && !r.pending && r.count < longest_settle;
        case RESTORE_WAIT:
            return window_clear && r.count < phase_length(RESTORE_WAIT, 0);
        default:
            return false;
        }
    }

    void clear()
    {
        flops.code = OFF;
        flops.count = 0;
        flops.outside = 0;
        flops.inside = 0;
        flops.armed = false;
        flops.pending = false;
    }

    void enter(int phase, int settle_count)
    {
        flops.code = phase;
        flops.count = phase_length(phase, settle_count) - 1;
        if (phase == READY || phase == HOLD) flops.count = 0;
    }

    void start_restore(bool from_host, int settle_count)
    {
        enter(RESTORE_SETTLE, settle_count);
        flops.outside = 0;
        flops.inside = 0;
        flops.armed = from_host;
        flops.pending = false;
    }

    void step(bool enabled, bool host, bool outside, int settle_count)
    {
        Registers& r = flops;
        switch (r.code) {
        case OFF:
            if (enabled) enter(BIAS, settle_count);
            break;

        case BIAS:
        case SETTLE:
        case RESTORE_SETTLE:
            if (r.count > 0) r.count--;
            else enter(r.code == BIAS ? SETTLE : r.code == SETTLE ? WAIT : RESTORE_WAIT, settle_count);
            break;

        case WAIT:
        case RESTORE_WAIT:
            r.pending = r.pending || host;
            if (r.count > 0) {
                r.count--;
            } else if (r.pending) {
                start_restore(true, settle_count);
            } else {
                if (r.code == WAIT) r.armed = true;
                enter(READY, settle_count);
            }
            break;

        case READY:
            if (host) {
                start_restore(true, settle_count);
            } else if (outside) {
                r.inside = 0;
                if (++r.outside < OUTSIDE_CYCLES) break;
                r.outside = 0;
                if (r.armed) start_restore(false, settle_count);
                else enter(HOLD, settle_count);
            } else {
                r.outside = 0;
                if (!r.armed && ++r.inside == REARM_CYCLES) {
                    r.inside = 0;
                    r.armed = true;
                }
            }
            break;

        case HOLD:
            if (host) {
                start_restore(true, settle_count);
            } else if (outside) {
                r.inside = 0;
            } else if (++r.inside == HOLD_CYCLES) {
                enter(READY, settle_count);
            }
            break;
        }
    }

    Registers flops;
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
        sequencer->restore = 0;
        sequencer->out_high = 0;
        sequencer->out_low = 0;
        sequencer->eval();
        model.disable();
        previous = controls();
    }

    ~Bench() { sequencer->final(); }

    void describe(const std::string& text) { label = text; }

    void set_settle_count(int value)
    {
        inputs.settle_count = value;
        sequencer->settle_count = value;
        sequencer->eval();
    }

    // EN changes between clock edges, with CLK high or low
    void set_enable(bool level)
    {
        inputs.enable = level;
        sequencer->en = level;
        sequencer->eval();
        if (!level) {
            model.disable();
            compare("EN fell", edges);
        }
        previous = controls();
    }

    void set_restore(bool level)
    {
        inputs.restore = level;
        sequencer->restore = level;
        sequencer->eval();
    }

    void set_out_high(bool level)
    {
        inputs.out_high = level;
        sequencer->out_high = level;
        sequencer->eval();
    }

    void set_out_low(bool level)
    {
        inputs.out_low = level;
        sequencer->out_low = level;
        sequencer->eval();
    }

    void quiet_inputs()
    {
        set_restore(false);
        set_out_high(false);
        set_out_low(false);
    }

    // Restores and hold entries are counted from the outputs alone: the settle switches
    // closing with the bias on, and READY falling with the switches left open.
    void rise()
    {
        sequencer->clk = 1;
        sequencer->eval();
        model.clock(inputs);
        edges++;
        compare("edge", edges);

        Controls now = controls();
        if (!previous.pd && !now.pd && !previous.settle && now.settle) restore_edges.push_back(edges);
        if (!now.pd && previous.ready && !now.ready && !now.settle) hold_edges.push_back(edges);
        if (!previous.ready && now.ready) ready_edges.push_back(edges);
        previous = now;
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

    // Writes every flop through Verilator's public access. The output flops are set to
    // READY with every switch open, the worst case for a random power-up, and must be
    // rewritten on the first edge.
    void deposit(const Registers& flops)
    {
        auto* root = sequencer->rootp;
        root->zapcap_sequencer__DOT__state = flops.code;
        root->zapcap_sequencer__DOT__count = flops.count;
        root->zapcap_sequencer__DOT__outside_count = flops.outside;
        root->zapcap_sequencer__DOT__inside_count = flops.inside;
        root->zapcap_sequencer__DOT__armed = flops.armed;
        root->zapcap_sequencer__DOT__pending = flops.pending;
        root->zapcap_sequencer__DOT__enable_sync = flops.enable_sync;
        root->zapcap_sequencer__DOT__restore_sync = flops.restore_sync;
        root->zapcap_sequencer__DOT__high_sync = flops.high_sync;
        root->zapcap_sequencer__DOT__low_sync = flops.low_sync;
        root->zapcap_sequencer__DOT__pd_b = 1;
        root->zapcap_sequencer__DOT__park_b = 1;
        root->zapcap_sequencer__DOT__settle_b = 1;
        root->zapcap_sequencer__DOT__ready = 1;
        sequencer->eval();
        model.start(flops);
        restart();
        previous = controls();
    }

    void restart()
    {
        edges = 0;
        restore_edges.clear();
        hold_edges.clear();
        ready_edges.clear();
    }

    int edge_count() const { return edges; }
    bool ready() const { return sequencer->ready; }
    int settle_count() const { return inputs.settle_count; }
    const std::vector<int>& restores() const { return restore_edges; }
    const std::vector<int>& holds() const { return hold_edges; }
    const std::vector<int>& ready_rises() const { return ready_edges; }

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

    void compare(const char* when, int edge)
    {
        if (!model.known()) return;
        comparisons++;
        Controls expected = model.outputs();
        Controls seen = controls();
        if (expected.pd != seen.pd || expected.park != seen.park || expected.settle != seen.settle
            || expected.ready != seen.ready)
            count_failure(std::string(when) + " " + std::to_string(edge)
                          + ": PD PARK SETTLE READY expected " + bits(expected) + ", seen " + bits(seen));
    }

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vzapcap_sequencer> sequencer;
    Model model;
    Inputs inputs;
    Controls previous;
    std::string label;
    std::vector<int> restore_edges;
    std::vector<int> hold_edges;
    std::vector<int> ready_edges;
    int edges = 0;
    long failures = 0;
    long comparisons = 0;
};

std::string join(const std::vector<int>& values)
{
    std::string text;
    for (int value : values) text += (text.empty() ? "" : " ") + std::to_string(value);
    return text.empty() ? "none" : text;
}

// Checks the edges at which restores started, against the expected list
void expect_restores(Bench& bench, const std::vector<int>& expected)
{
    if (bench.restores() != expected)
        bench.count_failure("restores on edges " + join(bench.restores()) + ", expected "
                            + join(expected));
}

void expect_holds(Bench& bench, const std::vector<int>& expected)
{
    if (bench.holds() != expected)
        bench.count_failure("hold entered on edges " + join(bench.holds()) + ", expected "
                            + join(expected));
}

// Wake-up to READY, with the trigger armed
// The clock is left low and the edge count restarts from zero.
void wake_up(Bench& bench, int settle_count)
{
    bench.quiet_inputs();
    bench.set_settle_count(settle_count);
    bench.set_enable(false);
    bench.cycles(2);
    bench.set_enable(true);
    bench.cycles(wake_length(settle_count) + 2);
    if (!bench.ready()) bench.count_failure("READY low after the wake-up");
    bench.restart();
}

// Automatic restore from a wake-up, which leaves the trigger disarmed
// OUT is held outside until the restore starts and is inside afterwards. Returns with the
// sequencer in READY, the edge count restarted on the edge that raised READY.
void disarm(Bench& bench, int settle_count)
{
    wake_up(bench, settle_count);
    bench.set_out_high(true);
    bench.cycles(SYNC_EDGES + OUTSIDE_CYCLES - 1);
    bench.set_out_high(false);
    expect_restores(bench, {SYNC_EDGES + OUTSIDE_CYCLES - 1});
    bench.cycles(restore_length(settle_count));
    if (!bench.ready()) bench.count_failure("READY low after the automatic restore");
    bench.restart();
}

// Legal wake-up
// Besides the model, each control edge is checked against the cycle sums of the mode table,
// so a model that drifts together with the RTL still fails.
void check_wake_up(Bench& bench, int settle_count)
{
    bench.describe("wake-up, SETTLE_COUNT " + std::to_string(settle_count));
    bench.quiet_inputs();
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
    expect_restores(bench, {});
}

// Every start
// We start from each combination of state code, count, synchroniser and SETTLE_COUNT with
// EN high, as an upset or VDDD rising under EN high could leave the flops. From the same
// starts EN is also dropped after a few edges, held low for one edge and raised again.
void check_every_start(Bench& bench)
{
    const int drop_points[] = {0, 1, 2, 5};
    bench.quiet_inputs();
    for (int settle_count = 0; settle_count < SETTLE_COUNTS; settle_count++) {
        bench.set_settle_count(settle_count);
        for (int code = 0; code < STATE_CODES; code++) {
            for (int count = 0; count < COUNT_VALUES; count++) {
                for (int sync = 0; sync < SYNC_VALUES; sync++) {
                    Registers start;
                    start.code = code;
                    start.count = count;
                    start.enable_sync = sync;
                    std::string text = "start in code " + std::to_string(code) + " count "
                                       + std::to_string(count) + " sync " + std::to_string(sync)
                                       + ", SETTLE_COUNT " + std::to_string(settle_count);
                    bench.describe(text);
                    bench.set_enable(true);
                    bench.deposit(start);
                    bench.cycles(wake_length(settle_count) + 12);
                    if (!bench.ready())
                        bench.count_failure("READY still low after "
                                            + std::to_string(bench.edge_count()) + " edges");

                    for (int drop : drop_points) {
                        bench.describe(text + ", EN dropped after " + std::to_string(drop) + " edges");
                        bench.deposit(start);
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

// Every start of the restore's flops
// The flags and the RESTORE synchroniser go with every state code and count, and each window
// count with every state code, once with OUT inside and once outside. Starts in READY and the
// hold state run long enough for the inside count to re-arm the trigger.
void run_start(Bench& bench, const Registers& start, bool out_outside, int edges)
{
    bench.set_enable(true);
    bench.set_out_high(out_outside);
    bench.deposit(start);
    bench.cycles(edges);
    if (!out_outside && !bench.ready())
        bench.count_failure("READY still low after " + std::to_string(edges) + " edges");
}

std::string describe_start(const Registers& start, bool out_outside)
{
    return "start in code " + std::to_string(start.code) + " count " + std::to_string(start.count)
           + " outside " + std::to_string(start.outside) + " inside " + std::to_string(start.inside)
           + " armed " + std::to_string(start.armed) + " pending " + std::to_string(start.pending)
           + " restore sync " + std::to_string(start.restore_sync) + " window sync "
           + std::to_string(start.high_sync) + (out_outside ? ", OUT outside" : ", OUT inside");
}

void check_restore_starts(Bench& bench)
{
    bench.quiet_inputs();

    for (int code = 0; code < STATE_CODES; code++) {
        for (int count = 0; count < COUNT_VALUES; count++) {
            int settle_count = count % SETTLE_COUNTS;
            bench.set_settle_count(settle_count);
            for (int flags = 0; flags < 4; flags++) {
                for (int sync = 0; sync < RESTORE_SYNC_VALUES; sync++) {
                    Registers start;
                    start.code = code;
                    start.count = count;
                    start.armed = flags & 1;
                    start.pending = flags & 2;
                    start.restore_sync = sync;
                    start.enable_sync = 3;
                    bench.describe(describe_start(start, false));
                    run_start(bench, start, false, wake_length(settle_count) + 12);
                }
            }
        }
    }

    bench.set_settle_count(9);
    for (int code = 0; code < STATE_CODES; code++) {
        int edges = (code == READY || code == HOLD) ? REARM_CYCLES + 80 : wake_length(9) + 12;
        for (bool out_outside : {false, true}) {
            for (int armed = 0; armed < 2; armed++) {
                for (int outside = 0; outside < OUTSIDE_VALUES; outside++) {
                    for (int sync = 0; sync < SYNC_VALUES; sync++) {
                        Registers start;
                        start.code = code;
                        start.outside = outside;
                        start.armed = armed;
                        start.enable_sync = 3;
                        start.high_sync = sync;
                        bench.describe(describe_start(start, out_outside));
                        run_start(bench, start, out_outside, wake_length(9) + 12);
                    }
                }
                for (int inside = 0; inside < INSIDE_VALUES; inside++) {
                    Registers start;
                    start.code = code;
                    start.inside = inside;
                    start.armed = armed;
                    start.enable_sync = 3;
                    bench.describe(describe_start(start, out_outside));
                    run_start(bench, start, out_outside, edges);
                }
                for (int outside = 1; outside < OUTSIDE_VALUES; outside++) {
                    for (int inside : {1, HOLD_CYCLES - 1, HOLD_CYCLES, REARM_CYCLES - 1, REARM_CYCLES,
                                       INSIDE_VALUES - 1}) {
                        for (int pending = 0; pending < 2; pending++) {
                            Registers start;
                            start.code = code;
                            start.outside = outside;
                            start.inside = inside;
                            start.armed = armed;
                            start.pending = pending;
                            start.enable_sync = 3;
                            bench.describe(describe_start(start, out_outside));
                            run_start(bench, start, out_outside, wake_length(9) + 12);
                        }
                    }
                }
            }
        }
    }
    bench.quiet_inputs();
}

// EN dropped in every cycle of the sequence
// EN falls with CLK low or high, and rises with CLK low, either before the next edge or
// after two edges.
void drop_enable(Bench& bench, bool clock_high, int held, int settle_count)
{
    if (clock_high) bench.rise();
    bench.set_enable(false);
    if (clock_high) bench.fall();
    bench.quiet_inputs();
    bench.cycles(held);
    bench.set_enable(true);
    bench.restart();
    bench.cycles(wake_length(settle_count) + 4);
    if (bench.ready_rises() != std::vector<int>{wake_length(settle_count)})
        bench.count_failure("READY rose on edges " + join(bench.ready_rises()) + " after EN rose, expected "
                            + std::to_string(wake_length(settle_count)));
}

void check_enable_drops(Bench& bench)
{
    bench.quiet_inputs();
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
                    drop_enable(bench, clock_high, held, settle_count);
                }
            }
        }
    }
}

// EN dropped in every cycle of a host restore, an automatic one and the hold state
void check_enable_drops_in_restore(Bench& bench)
{
    for (int settle_count : {0, 6, 15}) {
        for (int drop = 0; drop <= restore_length(settle_count) + 2; drop++) {
            for (int trigger = 0; trigger < 3; trigger++) {
                for (bool clock_high : {false, true}) {
                    const char* names[] = {"host restore", "automatic restore", "hold state"};
                    bench.describe(std::string("EN dropped ") + std::to_string(drop) + " edges into a "
                                   + names[trigger] + " with CLK " + (clock_high ? "high" : "low")
                                   + ", SETTLE_COUNT " + std::to_string(settle_count));
                    if (trigger == 2) disarm(bench, settle_count);
                    else wake_up(bench, settle_count);
                    if (trigger == 0) bench.set_restore(true);
                    else bench.set_out_high(true);
                    int lead = trigger == 0 ? SYNC_EDGES : SYNC_EDGES + OUTSIDE_CYCLES - 1;
                    bench.cycles(lead - 1 + drop);
                    drop_enable(bench, clock_high, 2, settle_count);
                }
            }
        }
    }
}

// Host restore from READY
// A RESTORE pulse of two periods starts one restore SYNC_EDGES edges later, which closes the
// settle switches for 24 + SETTLE_COUNT cycles and raises READY 8 cycles after they open.
void check_host_restore(Bench& bench, int settle_count)
{
    bench.describe("host restore, SETTLE_COUNT " + std::to_string(settle_count));
    wake_up(bench, settle_count);

    bench.set_restore(true);
    bench.cycles(2);
    bench.set_restore(false);

    std::vector<int> settle_changes;
    std::vector<int> ready_changes;
    Controls previous = bench.controls();
    while (bench.edge_count() < restore_length(settle_count) + 40) {
        bench.cycles(1);
        Controls now = bench.controls();
        if (now.pd || now.park) bench.count_failure("bias or park switch moved on edge "
                                                    + std::to_string(bench.edge_count()));
        if (now.settle != previous.settle) settle_changes.push_back(bench.edge_count());
        if (now.ready != previous.ready) ready_changes.push_back(bench.edge_count());
        previous = now;
    }

    int start = SYNC_EDGES;
    std::vector<int> settle_expected = {start, start + 24 + settle_count};
    std::vector<int> ready_expected = {start, start + restore_length(settle_count)};
    if (settle_changes != settle_expected)
        bench.count_failure("SETTLE changed on edges " + join(settle_changes) + ", table gives "
                            + join(settle_expected));
    if (ready_changes != ready_expected)
        bench.count_failure("READY changed on edges " + join(ready_changes) + ", table gives "
                            + join(ready_expected));
}

// Automatic trigger at 1 and 2 outside cycles, from OUT_HIGH and from OUT_LOW
// With the trigger armed a run of 2 starts a restore, and with it disarmed the run drops
// READY into the hold state. A run of 1 does neither.
void check_window_length(Bench& bench)
{
    for (int settle_count : {0, 15}) {
        for (bool armed : {true, false}) {
            for (bool high : {true, false}) {
                for (int length : {OUTSIDE_CYCLES - 1, OUTSIDE_CYCLES}) {
                    bench.describe(std::string(high ? "OUT_HIGH" : "OUT_LOW") + " for "
                                   + std::to_string(length) + " cycles, " + (armed ? "armed" : "disarmed")
                                   + ", SETTLE_COUNT " + std::to_string(settle_count));
                    if (armed) wake_up(bench, settle_count);
                    else disarm(bench, settle_count);
                    if (high) bench.set_out_high(true);
                    else bench.set_out_low(true);
                    bench.cycles(length);
                    bench.quiet_inputs();
                    bench.cycles(restore_length(settle_count) + 40);

                    std::vector<int> fired;
                    if (length == OUTSIDE_CYCLES) fired.push_back(SYNC_EDGES + OUTSIDE_CYCLES - 1);
                    expect_restores(bench, armed ? fired : std::vector<int>{});
                    expect_holds(bench, armed ? std::vector<int>{} : fired);
                }
            }
        }
    }

    // OUT_HIGH then OUT_LOW with no inside cycle between them is one outside run
    bench.describe("OUT_HIGH for 1 cycle, then OUT_LOW for 1");
    wake_up(bench, 3);
    bench.set_out_high(true);
    bench.cycles(1);
    bench.set_out_low(true);
    bench.set_out_high(false);
    bench.cycles(OUTSIDE_CYCLES - 1);
    bench.quiet_inputs();
    bench.cycles(restore_length(3) + 40);
    expect_restores(bench, {SYNC_EDGES + OUTSIDE_CYCLES - 1});
}

// Re-arming after 511 and 512 inside cycles
// After an automatic restore, OUT stays inside for a given number of edges in READY and then
// leaves the window. At 512 the trigger is armed again and a restore follows, at 511 the
// sequencer goes to the hold state instead. The second pass spends the first 32 inside
// cycles in the hold state, which count towards the 512.
void check_rearm(Bench& bench)
{
    for (int settle_count : {0, 15}) {
        for (int inside : {REARM_CYCLES - 1, REARM_CYCLES}) {
            bench.describe("OUT inside for " + std::to_string(inside) + " cycles in READY, SETTLE_COUNT "
                           + std::to_string(settle_count));
            disarm(bench, settle_count);
            bench.cycles(inside - SYNC_EDGES + 1);
            bench.set_out_high(true);
            bench.cycles(OUTSIDE_CYCLES + SYNC_EDGES + 2);
            int fire = inside + OUTSIDE_CYCLES;
            if (inside == REARM_CYCLES) {
                expect_restores(bench, {fire});
                expect_holds(bench, {});
            } else {
                expect_restores(bench, {});
                expect_holds(bench, {fire});
            }
            bench.quiet_inputs();
            bench.cycles(restore_length(settle_count) + 40);

            bench.describe("OUT inside for " + std::to_string(inside)
                           + " cycles from the hold state, SETTLE_COUNT " + std::to_string(settle_count));
            disarm(bench, settle_count);
            bench.set_out_high(true);
            bench.cycles(OUTSIDE_CYCLES);
            bench.set_out_high(false);
            bench.cycles(SYNC_EDGES - 1);
            expect_holds(bench, {OUTSIDE_CYCLES + SYNC_EDGES - 1});
            bench.restart();
            bench.cycles(inside - SYNC_EDGES + 1);
            bench.set_out_high(true);
            bench.cycles(OUTSIDE_CYCLES + SYNC_EDGES + 2);
            expect_restores(bench, inside == REARM_CYCLES ? std::vector<int>{fire} : std::vector<int>{});
            expect_holds(bench, inside == REARM_CYCLES ? std::vector<int>{} : std::vector<int>{fire});
            if (bench.ready_rises() != std::vector<int>{HOLD_CYCLES})
                bench.count_failure("READY rose on edges " + join(bench.ready_rises())
                                    + " after the hold state, expected " + std::to_string(HOLD_CYCLES));
            bench.quiet_inputs();
            bench.cycles(restore_length(settle_count) + 40);
        }
    }
}

// Hold state
// OUT left outside after an automatic restore drops READY after 2 cycles with the switches
// open. READY comes back after 32 inside cycles, not 31, and a host restore starts from
// the hold state and re-arms the trigger.
void check_hold(Bench& bench)
{
    for (int settle_count : {0, 15}) {
        for (int inside : {HOLD_CYCLES - 1, HOLD_CYCLES}) {
            bench.describe("hold state, OUT back inside for " + std::to_string(inside)
                           + " cycles, SETTLE_COUNT " + std::to_string(settle_count));
            disarm(bench, settle_count);
            bench.set_out_high(true);
            bench.cycles(OUTSIDE_CYCLES + 4);
            expect_holds(bench, {OUTSIDE_CYCLES + SYNC_EDGES - 1});
            expect_restores(bench, {});

            bench.restart();
            bench.set_out_high(false);
            bench.cycles(inside);
            bench.set_out_high(true);
            bench.cycles(8);
            std::vector<int> expected;
            if (inside == HOLD_CYCLES) expected.push_back(HOLD_CYCLES + SYNC_EDGES - 1);
            if (bench.ready_rises() != expected)
                bench.count_failure("READY rose on edges " + join(bench.ready_rises()) + ", expected "
                                    + join(expected));
        }

        bench.describe("host restore from the hold state, SETTLE_COUNT " + std::to_string(settle_count));
        disarm(bench, settle_count);
        bench.set_out_high(true);
        bench.cycles(OUTSIDE_CYCLES + 4);
        bench.restart();
        bench.set_restore(true);
        bench.cycles(2);
        bench.set_restore(false);
        bench.cycles(restore_length(settle_count) + OUTSIDE_CYCLES + 8);
        int start = SYNC_EDGES;
        int again = start + restore_length(settle_count) + OUTSIDE_CYCLES;
        expect_restores(bench, {start, again});
        expect_holds(bench, {});
    }
}

// Host request pending in WAITING and RESTORE_WAIT
// A RESTORE pulse is started after every edge of a wake-up and of a host restore. A request
// seen during BIAS or a settle is dropped, one seen during a wait starts a restore in place
// of READY, and one seen in READY starts a restore at once.
void check_pending(Bench& bench)
{
    for (int settle_count : {0, 7, 15}) {
        int settle_end = 2 + 1 + 4 + 24 + settle_count;
        for (int pulse = 0; pulse <= wake_length(settle_count) + 4; pulse++) {
            bench.describe("RESTORE pulse after edge " + std::to_string(pulse) + " of a wake-up, SETTLE_COUNT "
                           + std::to_string(settle_count));
            bench.quiet_inputs();
            bench.set_settle_count(settle_count);
            bench.set_enable(false);
            bench.cycles(2);
            bench.set_enable(true);
            bench.restart();
            bench.cycles(pulse);
            bench.set_restore(true);
            bench.cycles(2);
            bench.set_restore(false);
            bench.cycles(wake_length(settle_count) + restore_length(settle_count) + 8 - pulse);

            int seen = pulse + SYNC_EDGES;
            std::vector<int> restores;
            std::vector<int> readies = {wake_length(settle_count)};
            if (seen > wake_length(settle_count)) {
                restores = {seen};
                readies.push_back(seen + restore_length(settle_count));
            } else if (seen > settle_end) {
                restores = {wake_length(settle_count)};
                readies = {wake_length(settle_count) + restore_length(settle_count)};
            }
            expect_restores(bench, restores);
            if (bench.ready_rises() != readies)
                bench.count_failure("READY rose on edges " + join(bench.ready_rises()) + ", expected "
                                    + join(readies));
        }

        for (int pulse = 0; pulse <= restore_length(settle_count) + 4; pulse++) {
            bench.describe("RESTORE pulse after edge " + std::to_string(pulse)
                           + " of a host restore, SETTLE_COUNT " + std::to_string(settle_count));
            wake_up(bench, settle_count);
            bench.set_restore(true);
            bench.cycles(2);
            bench.set_restore(false);
            bench.cycles(pulse - 2 + SYNC_EDGES);
            bench.set_restore(true);
            bench.cycles(2);
            bench.set_restore(false);
            bench.cycles(2 * restore_length(settle_count) + 8 - pulse);

            int first = SYNC_EDGES;
            int first_end = first + restore_length(settle_count);
            int seen = first + pulse + SYNC_EDGES;
            std::vector<int> restores = {first};
            if (seen > first_end) restores.push_back(seen);
            else if (seen > first + 24 + settle_count) restores.push_back(first_end);
            expect_restores(bench, restores);
        }
    }
}

// Host request and the automatic trigger on the same edge
// The host request wins and re-arms, so OUT still outside afterwards restores once more
// rather than holding. This holds from an armed and from a disarmed READY.
void check_same_edge(Bench& bench)
{
    for (bool armed : {true, false}) {
        bench.describe(std::string("host and automatic trigger on one edge, ") + (armed ? "armed" : "disarmed"));
        if (armed) wake_up(bench, 5);
        else disarm(bench, 5);
        bench.set_out_high(true);
        bench.cycles(OUTSIDE_CYCLES - 1);
        bench.set_restore(true);
        bench.cycles(2);
        bench.set_restore(false);
        bench.cycles(SYNC_EDGES + restore_length(5) + OUTSIDE_CYCLES + 4);
        int fire = OUTSIDE_CYCLES + SYNC_EDGES - 1;
        expect_restores(bench, {fire, fire + restore_length(5) + OUTSIDE_CYCLES});
        expect_holds(bench, {});
        bench.quiet_inputs();
        bench.cycles(restore_length(5) + 4);
    }
}

// RESTORE held high
// A held request starts one restore only, including one already high when EN rises, and a
// second restore needs RESTORE to fall and rise again.
void check_held_restore(Bench& bench)
{
    bench.describe("RESTORE held high in READY");
    wake_up(bench, 10);
    bench.set_restore(true);
    bench.cycles(400);
    expect_restores(bench, {SYNC_EDGES});
    bench.set_restore(false);
    bench.cycles(2);
    bench.set_restore(true);
    bench.cycles(60);
    expect_restores(bench, {SYNC_EDGES, 400 + 2 + SYNC_EDGES});
    bench.set_restore(false);
    bench.cycles(4);

    bench.describe("RESTORE high before EN rises");
    bench.quiet_inputs();
    bench.set_settle_count(10);
    bench.set_enable(false);
    bench.set_restore(true);
    bench.cycles(2);
    bench.set_enable(true);
    bench.restart();
    bench.cycles(wake_length(10) + 300);
    expect_restores(bench, {});
    if (!bench.ready()) bench.count_failure("READY low with RESTORE held high");
    bench.quiet_inputs();
}

// Chattering OUT_HIGH
// Runs outside of 1 cycle, separated by inside runs of 1 to 4 cycles, never trigger.
// Glitches between two edges are never sampled. One run of 2 then restores once.
void check_chatter(Bench& bench)
{
    for (int seed = 1; seed <= 8; seed++) {
        bench.describe("chattering OUT_HIGH, seed " + std::to_string(seed));
        wake_up(bench, 2);
        std::uint32_t state = 2463534242u * seed;
        auto next = [&state](int limit) {
            state ^= state << 13;
            state ^= state >> 17;
            state ^= state << 5;
            return 1 + int(state % std::uint32_t(limit));
        };
        for (int run = 0; run < 200; run++) {
            bench.set_out_high(true);
            bench.cycles(OUTSIDE_CYCLES - 1);
            bench.set_out_high(false);
            int inside = next(4);
            for (int cycle = 0; cycle < inside; cycle++) {
                bench.rise();
                bench.set_out_high(true);
                bench.set_out_high(false);
                bench.fall();
                bench.set_out_low(true);
                bench.set_out_low(false);
            }
        }
        bench.cycles(4);
        expect_restores(bench, {});
        expect_holds(bench, {});

        bench.restart();
        bench.set_out_high(true);
        bench.cycles(OUTSIDE_CYCLES);
        bench.set_out_high(false);
        bench.cycles(restore_length(2) + 8);
        expect_restores(bench, {SYNC_EDGES + OUTSIDE_CYCLES - 1});
    }
}

// Shortest RESTORE pulse at every phase of CLK
// The pulse lasts two periods and starts k/16 of a period after a rising edge. Where an
// end of the pulse falls exactly on an edge, both orders are run: the input changing
// before the edge is evaluated, and after it. The model is clocked with the inputs as the
// edge finds them, so it follows the same order. The run covers whole periods and leaves
// CLK low.
void pulse_at_phase(Bench& bench, int start, bool first_before, bool last_before)
{
    const int length = 2 * STEPS_PER_PERIOD;
    const int total = 6 * STEPS_PER_PERIOD;
    for (int step = 0; step < total; step++) {
        bool rising = step % STEPS_PER_PERIOD == 0;
        bool falling = step % STEPS_PER_PERIOD == STEPS_PER_PERIOD / 2;
        bool change = step == start || step == start + length;
        bool before = step == start ? first_before : last_before;
        if (change && before) bench.set_restore(step == start);
        if (rising) bench.rise();
        if (falling) bench.fall();
        if (change && !before) bench.set_restore(step == start);
    }
}

void check_pulse_phases(Bench& bench)
{
    const char* starts[] = {"READY, armed", "READY, disarmed", "hold state"};
    for (int from = 0; from < 3; from++) {
        for (int phase = 0; phase < STEPS_PER_PERIOD; phase++) {
            bool on_edge = phase % (STEPS_PER_PERIOD / 2) == 0;
            for (int order = 0; order < (on_edge ? 4 : 1); order++) {
                bench.describe(std::string("two-period RESTORE pulse from ") + starts[from] + " at "
                               + std::to_string(phase) + "/16 of a period, order " + std::to_string(order));
                if (from == 0) wake_up(bench, 4);
                else disarm(bench, 4);
                if (from == 2) {
                    bench.set_out_high(true);
                    bench.cycles(OUTSIDE_CYCLES + 4);
                    bench.set_out_high(false);
                    if (bench.holds().size() != 1) bench.count_failure("hold state not entered");
                }
                bench.restart();
                pulse_at_phase(bench, phase, order & 1, order & 2);
                bench.cycles(restore_length(4) + 4);
                if (bench.restores().size() != 1)
                    bench.count_failure(std::to_string(bench.restores().size()) + " restores on edges "
                                        + join(bench.restores()));
                if (!bench.ready()) bench.count_failure("READY low after the restore");
            }
        }
    }
}

}  // namespace

int main(int argc, char** argv)
{
    Verilated::commandArgs(argc, argv);
    Bench bench;

    for (int settle_count = 0; settle_count < SETTLE_COUNTS; settle_count++) {
        check_wake_up(bench, settle_count);
        check_host_restore(bench, settle_count);
    }
    check_window_length(bench);
    check_rearm(bench);
    check_hold(bench);
    check_pending(bench);
    check_same_edge(bench);
    check_held_restore(bench);
    check_chatter(bench);
    check_pulse_phases(bench);
    check_every_start(bench);
    check_restore_starts(bench);
    check_enable_drops(bench);
    check_enable_drops_in_restore(bench);

    // A bench that compared nothing has not run
    if (bench.comparison_count() == 0) {
        std::fprintf(stderr, "no output was compared\n");
        return 2;
    }

    std::printf("failures = %ld\n", bench.failure_count());
    return 0;
}
