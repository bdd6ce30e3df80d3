#include <cstdint>
#include <cstdio>
#include <memory>

#include "Vsequencer.h"
#include "verilated.h"

namespace {

const int STEPS = 16;
const int ORDER[STEPS] = {0, 1, 2, 3, 4, 5, 6, 7, 7, 6, 5, 4, 3, 2, 1, 0};
const int PRINTED_FAILURES = 20;

// the sequence as the datasheet states it, written as a walk along a table
struct Reference {
    int position = -1;

    void reset() { position = -1; }

    void clock(bool start) {
        if (position < 0) {
            if (start) position = 0;
        } else if (position == STEPS - 1) {
            position = -1;
        } else {
            position++;
        }
    }

    bool busy() const { return position >= 0; }
    int pair() const { return busy() ? ORDER[position] : 0; }
    int sel() const { return busy() ? 1 << ORDER[position] : 0; }
    bool descending() const { return position >= STEPS / 2; }
};

class Bench {
public:
    explicit Bench(VerilatedContext* context) : context_(context), dut_(new Vsequencer{context}) {
        dut_->clk = 0;
        dut_->rst_n = 1;
        dut_->start = 0;
        dut_->eval();
    }

    ~Bench() { dut_->final(); }

    // start changes on the falling edge, half a period ahead of the edge that samples it
    void cycle(bool start) {
        dut_->start = start;
        settle();
        dut_->clk = 1;
        settle();
        if (reset_held_) {
            model_.reset();
        } else {
            model_.clock(start);
        }
        compare("after rising edge");
        if (model_.busy()) covered_[model_.position] = true;
        dut_->clk = 0;
        settle();
    }

    void cycles(int count, bool start) {
        for (int i = 0; i < count; i++) cycle(start);
    }

    // reset is asserted and released between edges, and must act without a clock
    void assert_reset() {
        dut_->rst_n = 0;
        settle();
        reset_held_ = true;
        model_.reset();
        compare("on reset without a clock edge");
    }

    void release_reset() {
        dut_->rst_n = 1;
        settle();
        reset_held_ = false;
        compare("after reset release");
    }

    int position() const { return model_.position; }

    void run_to(int position, bool start) {
        for (int guard = 0; model_.position != position && guard < 2 * STEPS; guard++) cycle(start);
    }

    void report_coverage() {
        for (int position = 0; position < STEPS; position++) {
            checks_++;
            if (!covered_[position]) fail("coverage", "step %d never reached", position);
        }
    }

    int failures() const { return failures_; }
    int checks() const { return checks_; }

private:
    void settle() {
        context_->timeInc(1);
        dut_->eval();
    }

    template <typename... Args>
    void fail(const char* where, const char* format, Args... args) {
        failures_++;
        if (failures_ > PRINTED_FAILURES) return;
        std::printf("FAIL t=%llu %s: ", static_cast<unsigned long long>(context_->time()), where);
        std::printf(format, args...);
        std::printf("\n");
    }

    void compare(const char* where) {
        checks_++;
        int sel = dut_->sel;
        int pair = dut_->pair;
        bool descending = dut_->descending;
        bool busy = dut_->busy;
        if (sel != model_.sel() || pair != model_.pair() || descending != model_.descending() ||
            busy != model_.busy()) {
            fail(where, "step %d expected sel=%02x pair=%d descending=%d busy=%d, got sel=%02x pair=%d descending=%d busy=%d",
                 model_.position, model_.sel(), model_.pair(), model_.descending(), model_.busy(), sel, pair,
                 descending, busy);
        }
    }

    VerilatedContext* context_;
    std::unique_ptr<Vsequencer> dut_;
    Reference model_;
    bool reset_held_ = false;
    bool covered_[STEPS] = {};
    int failures_ = 0;
    int checks_ = 0;
};

// fixed seed, the same pattern on every run
struct Random {
    uint32_t state;
    uint32_t next() {
        state = state * 1664525u + 1013904223u;
        return state >> 8;
    }
    bool chance(int percent) { return next() % 100 < static_cast<uint32_t>(percent); }
};

}  // namespace

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    Bench bench(context.get());

    // power-up reset, then idle
    bench.assert_reset();
    bench.cycles(2, true);
    bench.release_reset();
    bench.cycles(3, false);

    // one start pulse, a whole sequence and the return to idle
    bench.cycle(true);
    bench.cycles(STEPS + 3, false);

    // start held high: pulses during a sequence are ignored, and the next sequence follows
    bench.cycles(3 * STEPS + 5, true);
    bench.cycles(STEPS + 2, false);

    // start pulsed at chosen steps of both halves
    bench.cycle(true);
    for (int step = 1; step < STEPS + 2; step++) {
        bool pulse = step == 1 || step == 5 || step == 8 || step == 12 || step == STEPS - 1;
        bench.cycle(pulse);
    }
    bench.cycles(2, false);

    // reset at every step, held over clock edges with start high, then a clean restart
    for (int step = 0; step < STEPS; step++) {
        bench.cycle(true);
        bench.run_to(step, false);
        bench.assert_reset();
        bench.cycles(2, true);
        bench.release_reset();
        bench.cycles(2, false);
        bench.cycle(true);
        bench.cycles(STEPS + 1, false);
    }

    // random start and reset
    Random random{20260101u};
    for (int i = 0; i < 3000; i++) {
        if (random.chance(2)) {
            bench.assert_reset();
            bench.cycles(1 + random.next() % 2, random.chance(50));
            bench.release_reset();
        }
        bench.cycle(random.chance(20));
    }

    bench.report_coverage();
    std::printf("failures = %d\n", bench.failures());
    std::printf("checks = %d\n", bench.checks());
    return 0;
}
