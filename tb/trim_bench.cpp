// Self-checking Verilator testbench of the trim search against its reference model.
#include <algorithm>
#include <array>
#include <cstdio>
#include <deque>
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include "Vscrivet_trim.h"
#include "Vscrivet_trim___024root.h"
#include "verilated.h"

namespace {

// CLOCKS AND LIMITS
// Times are in picoseconds.
constexpr long clockPeriod = 10000;    // CLK, 100 MHz
constexpr long trimPeriod = 100000;    // TRIM_CLK, 10 MHz
constexpr long requestWidth = 250000;  // TRIM_REQ high time
constexpr int lastCode = 63;
constexpr int neverFlips = 64;
constexpr int startupClocks = 67;      // trim clocks from reset release to the decision
constexpr int settleClocks = 2;        // trim clocks from the decision to the hand-back
constexpr int syncStages = 2;          // CLK edges to synchronise BUSY
constexpr int heldCycles = 4;          // CLK cycles of synchronised BUSY before own

// Trim clock phases against CLK, none a whole number of CLK periods: just after a CLK rising
// edge, between edges and just before one.
const std::vector<long> trimPhases = {20300, 23700, 29700};

struct Pins {
    int code = 0;
    bool busy = false;
    bool fail = false;
    bool own = false;
    bool search = false;
};

enum class Event { ClockRise, ClockFall, TrimRise, TrimFall, Input };

struct Sample {
    long time;
    Event event;
    Pins pins;
    Pins model;
    bool writeTaken;  // the last CLK rising edge latched a write
    bool idle;        // the model is idle with the array handed back
    bool clkGated;    // the CLK domain's gated clock
    bool trimGated;   // the trim domain's gated clock
};

// REFERENCE MODEL
// Written from the pin behaviour: a request is seen two trim clocks after it is sampled, the
// trim side asks for the array a trim clock later, the search waits until its ownership has
// crossed back, steps once a trim clock, and the CLK side takes the array after four cycles of
// a synchronised ask. After a search the trim side waits to see the array handed back before
// it goes idle, and a request in that wait runs once it has been seen.
class Reference {
public:
    void assertReset() {
        resetLow = true;
        running = 0;
        resetTrimSide();
        takeSeen = {true, true};
        streak = heldCycles;
        owns = true;
    }

    void release() { resetLow = false; }

    void trimRise(bool request, bool compare) {
        if (resetLow) return;
        if (running < 2) {  // reset synchroniser
            ++running;
            resetTrimSide();
            return;
        }

        const bool newRequest = requests[1] && !requests[2];
        const bool ownBack = ownSeen[1];
        requests.push_front(request);
        requests.pop_back();
        ownSeen.push_front(owns);
        ownSeen.pop_back();

        switch (phase) {
        case Phase::Idle:
            if (newRequest) {
                phase = Phase::Acquire;
                wanted = true;
            }
            break;
        case Phase::Acquire:
            taken = true;
            if (ownBack) {
                phase = Phase::Stepping;
                code = 0;
                fail = false;
            }
            break;
        case Phase::Stepping:
            if (newRequest) queued = true;
            if (compare || code == lastCode) {
                phase = Phase::Settling;
                left = settleClocks;
                fail = compare ? code == 0 : true;
            } else {
                ++code;
            }
            break;
        case Phase::Settling:
            if (newRequest) queued = true;
            if (--left == 0) {
                if (queued) {
                    phase = Phase::Acquire;
                    queued = false;
                } else {
                    phase = Phase::Releasing;
                    wanted = false;
                    taken = false;
                }
            }
            break;
        case Phase::Releasing:
            if (newRequest) {
                queued = true;
                wanted = true;
            }
            if (!ownBack) {
                if (queued) {
                    phase = Phase::Acquire;
                    queued = false;
                } else {
                    phase = Phase::Idle;
                }
            }
            break;
        }
    }

    void clockRise() {
        if (resetLow) return;
        const bool synced = takeSeen[1];
        takeSeen = {taken, takeSeen[0]};
        if (!synced) {
            streak = 0;
            owns = false;
        } else if (++streak >= heldCycles) {
            streak = heldCycles;
            owns = true;
        }
    }

    Pins pins() const {
        return {code, wanted || owns, fail, owns, phase == Phase::Stepping};
    }

    bool idle() const { return !resetLow && running == 2 && phase == Phase::Idle; }

private:
    enum class Phase { Idle, Acquire, Stepping, Settling, Releasing };

    void resetTrimSide() {
        phase = Phase::Acquire;
        wanted = true;
        taken = true;
        queued = false;
        code = 0;
        fail = false;
        left = 0;
        requests = {false, false, false};
        ownSeen = {true, true};
    }

    bool resetLow = true;
    int running = 0;  // trim clocks since release, up to two

    // trim side
    Phase phase = Phase::Acquire;
    bool wanted = true;
    bool taken = true;
    bool queued = false;
    int code = 0;
    bool fail = false;
    int left = 0;
    std::deque<bool> requests = {false, false, false};  // newest first
    std::deque<bool> ownSeen = {true, true};

    // CLK side
    std::array<bool, 2> takeSeen = {true, true};
    int streak = heldCycles;
    bool owns = true;
};

// CHECKS
// Each named check counts once, with its first failure.
class Checks {
public:
    void expect(bool ok, const std::string& where, const std::string& what) {
        ++count;
        if (ok) return;
        ++failed;
        std::printf("failed: %s: %s\n", where.c_str(), what.c_str());
    }
    int count = 0;
    int failed = 0;
};

std::string nanoseconds(long time) {
    char text[32];
    std::snprintf(text, sizeof text, "%.1f ns", time / 1000.0);
    return text;
}

// BENCH
class Bench {
public:
    Bench(std::string name, long phase, int flip) : name(std::move(name)), trimPhase(phase), flipCode(flip) {
        context.randReset(2);
        context.randSeed(11);
        dut = std::make_unique<Vscrivet_trim>(&context);
        dut->clk = 1;  // so CLK rises on whole periods
        dut->trim_clk = 0;
        dut->trim_req = 0;
        dut->cmp = 0;

        // Verilator applies an asynchronous reset on its edge, so RST_N starts high for no time.
        dut->rst_n = 1;
        dut->eval();
        dut->rst_n = 0;
        dut->eval();
        model.assertReset();
    }

    ~Bench() { dut->final(); }

    void at(long time, std::function<void()> change) { inputs.emplace(time, std::move(change)); }

    void setReset(bool high) {
        dut->rst_n = high;
        if (high)
            model.release();
        else
            model.assertReset();
    }

    void setRequest(bool high) { dut->trim_req = high; }
    void setFlip(int flip) { flipCode = flip; }

    void request(long time) {
        at(time, [this] { setRequest(true); });
        at(time + requestWidth, [this] { setRequest(false); });
        requestTimes.push_back(time);
    }

    void runUntil(long stop) {
        while (true) {
            const long clockEdge = (now / (clockPeriod / 2) + 1) * (clockPeriod / 2);
            long trimEdge = trimPhase;
            if (now >= trimPhase) trimEdge = trimPhase + ((now - trimPhase) / (trimPeriod / 2) + 1) * (trimPeriod / 2);
            const long inputTime = inputs.empty() ? stop + 1 : inputs.begin()->first;
            const long next = std::min({clockEdge, trimEdge, inputTime});
            if (next > stop) break;
            now = next;

            // An input due at a clock edge is applied first, as set-up time before it.
            if (inputTime == next) {
                auto change = inputs.begin();
                change->second();
                inputs.erase(change);
                dut->eval();
                record(Event::Input);
                continue;
            }
            if (clockEdge == next) {
                const bool rising = !dut->clk;
                if (rising) {
                    writeTaken = !dut->own;
                    model.clockRise();
                }
                dut->clk = rising;
                dut->eval();
                record(rising ? Event::ClockRise : Event::ClockFall);
            } else {
                const bool rising = !dut->trim_clk;
                if (rising) {
                    model.trimRise(dut->trim_req, dut->cmp);
                } else {
                    // comparator decides on the falling edge, on the rail behind the switch
                    dut->cmp = dut->search && dut->code >= flipCode;
                }
                dut->trim_clk = rising;
                dut->eval();
                record(rising ? Event::TrimRise : Event::TrimFall);
            }
        }
        now = stop;
    }

    Pins pins() const {
        return {dut->code, static_cast<bool>(dut->busy), static_cast<bool>(dut->fail), static_cast<bool>(dut->own),
                static_cast<bool>(dut->search)};
    }

    // TRACE QUERIES
    // Time at which a pin first takes a level after a time, or -1.
    long whenPin(const std::function<bool(const Pins&)>& pin, bool level, long after) const {
        for (size_t index = 1; index < trace.size(); ++index)
            if (trace[index].time > after && pin(trace[index].pins) == level && pin(trace[index - 1].pins) != level)
                return trace[index].time;
        return -1;
    }

    int count(Event event, long after, long until) const {
        return static_cast<int>(std::count_if(trace.begin(), trace.end(), [&](const Sample& sample) {
            return sample.event == event && sample.time > after && sample.time <= until;
        }));
    }

    // Time of the nth event of a kind after a time, or the end of the trace.
    long nth(Event event, long after, int number) const {
        for (const Sample& sample : trace)
            if (sample.event == event && sample.time > after && --number == 0) return sample.time;
        return trace.back().time;
    }

    const Sample& sampleAt(long time) const {
        const Sample* found = &trace.front();
        for (const Sample& sample : trace)
            if (sample.time <= time) found = &sample;
        return *found;
    }

    const std::string name;
    const long trimPhase;
    std::vector<Sample> trace;
    std::vector<long> requestTimes;

private:
    void record(Event event) {
        trace.push_back({now, event, pins(), model.pins(), writeTaken, model.idle(),
                         static_cast<bool>(dut->rootp->scrivet_trim__DOT__clk_gated),
                         static_cast<bool>(dut->rootp->scrivet_trim__DOT__trim_gated)});
    }

    VerilatedContext context;
    std::unique_ptr<Vscrivet_trim> dut;
    Reference model;
    std::multimap<long, std::function<void()>> inputs;
    long now = 0;
    int flipCode;
    bool writeTaken = false;
};

const auto busyPin = [](const Pins& pins) { return pins.busy; };
const auto ownPin = [](const Pins& pins) { return pins.own; };
const auto searchPin = [](const Pins& pins) { return pins.search; };

// GENERAL CHECKS
// Run on every trace: the model, and the pin rules that hold at every moment.
void checkTrace(Checks& checks, const Bench& bench, long release) {
    const std::string& where = bench.name;
    const char* names[] = {"TRIM_CODE", "TRIM_BUSY", "TRIM_FAIL", "own", "search"};
    for (int pin = 0; pin < 5; ++pin) {
        std::string first;
        for (const Sample& sample : bench.trace) {
            const Pins& dut = sample.pins;
            const Pins& model = sample.model;
            const int got[] = {dut.code, dut.busy, dut.fail, dut.own, dut.search};
            const int want[] = {model.code, model.busy, model.fail, model.own, model.search};
            if (got[pin] != want[pin]) {
                first = std::string(names[pin]) + " is " + std::to_string(got[pin]) + ", the model's " +
                        std::to_string(want[pin]) + ", at " + nanoseconds(sample.time);
                break;
            }
        }
        checks.expect(first.empty(), where, first.empty() ? "" : first);
    }

    std::string searchWithoutOwn, ownOffClock, busyLowOwned, codeMoved, writeInSearch;
    for (size_t index = 1; index < bench.trace.size(); ++index) {
        const Sample& before = bench.trace[index - 1];
        const Sample& sample = bench.trace[index];
        const std::string when = " at " + nanoseconds(sample.time);
        if (sample.pins.search && !sample.pins.own && searchWithoutOwn.empty())
            searchWithoutOwn = "search high while own is low" + when;
        if (sample.pins.own != before.pins.own && sample.event != Event::ClockRise && sample.time > release && ownOffClock.empty())
            ownOffClock = "own changes away from a CLK rising edge" + when;
        if (!sample.pins.busy && sample.pins.own && busyLowOwned.empty())
            busyLowOwned = "TRIM_BUSY low while own is high" + when;
        const bool stepping = sample.pins.search || before.pins.search;
        if (sample.pins.code != before.pins.code && !(sample.event == Event::TrimRise && stepping) && codeMoved.empty())
            codeMoved = "TRIM_CODE changes outside a search step" + when;
        if (sample.pins.search && sample.writeTaken && writeInSearch.empty())
            writeInSearch = "a write latched with own low overlaps the search" + when;
    }
    checks.expect(searchWithoutOwn.empty(), where, searchWithoutOwn);
    checks.expect(ownOffClock.empty(), where, ownOffClock);
    checks.expect(busyLowOwned.empty(), where, busyLowOwned);
    checks.expect(codeMoved.empty(), where, codeMoved);
    checks.expect(writeInSearch.empty(), where, writeInSearch);

    // Both gated clocks stop within a trim clock of the model going idle, and stay stopped
    // until a request ends the idle time.
    std::string clockedIdle;
    long idleSince = -1;
    for (size_t index = 1; index < bench.trace.size(); ++index) {
        const Sample& before = bench.trace[index - 1];
        const Sample& sample = bench.trace[index];
        if (!sample.idle) {
            idleSince = -1;
            continue;
        }
        if (idleSince < 0) idleSince = sample.time;
        const bool edge = (sample.clkGated && !before.clkGated) || (sample.trimGated && !before.trimGated);
        if (edge && sample.time > idleSince + trimPeriod && clockedIdle.empty())
            clockedIdle = "a gated clock rises while idle at " + nanoseconds(sample.time);
    }
    checks.expect(clockedIdle.empty(), where, clockedIdle);

    // Every request is followed by a search start, and BUSY holds from the third trim clock after
    // the request until then. A request that meets the end of a settle in the synchroniser sees
    // BUSY fall and rise again within those three clocks, as one in IDLE sees it still low.
    for (long request : bench.requestTimes) {
        const long start = bench.whenPin(searchPin, true, request);
        checks.expect(start > 0, where, "no search starts after the TRIM_REQ at " + nanoseconds(request));
        const long taken = bench.nth(Event::TrimRise, request, 3);
        std::string dropped;
        for (const Sample& sample : bench.trace)
            if (sample.time >= taken && sample.time < start && !sample.pins.busy && dropped.empty())
                dropped = "TRIM_BUSY low at " + nanoseconds(sample.time) + ", before the search for the TRIM_REQ at " +
                          nanoseconds(request);
        checks.expect(dropped.empty(), where, dropped);
    }

    // and no search starts unasked
    int searches = 0;
    for (size_t index = 1; index < bench.trace.size(); ++index)
        if (bench.trace[index].pins.search && !bench.trace[index - 1].pins.search) ++searches;
    checks.expect(searches <= 1 + static_cast<int>(bench.requestTimes.size()), where,
                  std::to_string(searches) + " searches for " + std::to_string(bench.requestTimes.size()) + " requests");
}

// One search from its start: starts at code 0, steps by one, stops at the expected code with
// the expected TRIM_FAIL, and BUSY falls after the settle clocks and the hand-back.
// Returns the time at which search falls, or -1.
long checkSearch(Checks& checks, const Bench& bench, long after, int flip, const std::string& what) {
    const std::string where = bench.name + ", " + what;
    const int expected = std::min(flip, lastCode);
    const bool failExpected = flip == 0 || flip > lastCode;

    const long start = bench.whenPin(searchPin, true, after);
    checks.expect(start > 0, where, "search never starts");
    if (start < 0) return -1;
    const long stop = bench.whenPin(searchPin, false, start);
    checks.expect(stop > 0, where, "search never stops");
    if (stop < 0) return -1;

    checks.expect(bench.sampleAt(start).pins.code == 0, where,
                  "search starts at code " + std::to_string(bench.sampleAt(start).pins.code));
    std::string stepping;
    int code = 0;
    for (const Sample& sample : bench.trace) {
        if (sample.time <= start || sample.time >= stop || sample.event != Event::TrimRise) continue;
        if (sample.pins.code != code + 1 && stepping.empty())
            stepping = "code goes from " + std::to_string(code) + " to " + std::to_string(sample.pins.code) + " at " +
                       nanoseconds(sample.time);
        code = sample.pins.code;
    }
    checks.expect(stepping.empty(), where, stepping);

    const Pins& done = bench.sampleAt(stop).pins;
    checks.expect(done.code == expected, where,
                  "search stops at code " + std::to_string(done.code) + ", expected " + std::to_string(expected));
    checks.expect(done.fail == failExpected, where,
                  std::string("TRIM_FAIL is ") + (done.fail ? "high" : "low") + " after the search");

    const long busyFalls = bench.whenPin(busyPin, false, stop);
    const long ownFalls = bench.whenPin(ownPin, false, stop);
    if (busyFalls > 0) {
        const int settle = bench.count(Event::TrimRise, stop, busyFalls);
        checks.expect(settle >= settleClocks, where,
                      "TRIM_BUSY falls " + std::to_string(settle) + " trim clocks after the decision");
        checks.expect(ownFalls > 0 && ownFalls <= busyFalls, where, "TRIM_BUSY falls before own");
    }
    return stop;
}

long releaseTime(long phase) { return 1003300 + phase / 7; }

// CASES
void powerUp(Checks& checks, long phase, int flip) {
    Bench bench("power-up, comparator flips at " + std::to_string(flip) + ", phase " + nanoseconds(phase), phase, flip);
    const long release = releaseTime(phase);
    bench.at(release, [&bench] { bench.setReset(true); });
    bench.runUntil(release + 80 * trimPeriod);
    checkTrace(checks, bench, release);

    const long stop = checkSearch(checks, bench, release, flip, "first search");
    if (stop < 0) return;
    const int clocks = bench.count(Event::TrimRise, release, stop);
    checks.expect(clocks <= startupClocks, bench.name, "search stops " + std::to_string(clocks) + " trim clocks after release");

    const long busyFalls = bench.whenPin(busyPin, false, release);
    checks.expect(busyFalls > stop, bench.name, "TRIM_BUSY is low before the search stops, or never falls");
    const long ownFalls = bench.whenPin(ownPin, false, release);
    checks.expect(ownFalls > stop, bench.name, "own falls during the power-up search");
    checks.expect(!bench.trace.back().pins.busy && !bench.trace.back().pins.own, bench.name, "the array is not handed back");
}

// A request after a power-up search, while CLK takes a write every cycle that own allows.
void requestDuringWrites(Checks& checks, long phase, int flip, long delay) {
    Bench bench("TRIM_REQ during writes, comparator flips at " + std::to_string(flip) + ", phase " + nanoseconds(phase) +
                    ", request " + nanoseconds(delay) + " after release",
                phase, 30);
    const long release = releaseTime(phase);
    const long request = release + delay;
    bench.at(release, [&bench] { bench.setReset(true); });
    bench.at(request - 1000, [&bench, flip] { bench.setFlip(flip); });
    bench.request(request);
    bench.runUntil(request + 80 * trimPeriod);
    checkTrace(checks, bench, release);

    checks.expect(!bench.sampleAt(request).pins.busy, bench.name, "TRIM_BUSY still high when the request arrives");
    const long busyRises = bench.whenPin(busyPin, true, request);
    const long ownRises = bench.whenPin(ownPin, true, request);
    checks.expect(busyRises > 0 && ownRises > 0, bench.name, "TRIM_BUSY or own never rises after the request");
    if (busyRises < 0 || ownRises < 0) return;

    // BUSY can only rise once the request has passed the trim side's two synchroniser stages
    // and its state register, so the third trim clock after the request is the first it can.
    const int busyDelay = bench.count(Event::TrimRise, request, busyRises);
    checks.expect(busyDelay <= 3, bench.name, "TRIM_BUSY rises " + std::to_string(busyDelay) + " trim clocks after TRIM_REQ");
    const int ownDelayed = bench.count(Event::ClockRise, busyRises, ownRises);
    checks.expect(ownDelayed >= syncStages + heldCycles, bench.name,
                  "own rises " + std::to_string(ownDelayed) + " CLK edges after TRIM_BUSY");
    const long start = bench.whenPin(searchPin, true, request);
    checks.expect(start > ownRises, bench.name, "search starts before own rises");

    const long stop = checkSearch(checks, bench, request, flip, "requested search");
    if (stop < 0) return;
    checks.expect(!bench.trace.back().pins.busy && !bench.trace.back().pins.own, bench.name, "the array is not handed back");
}

// Requests that arrive while the power-up search steps or settles, once or twice.
void requestDuringSearch(Checks& checks, long phase, int flip, long delay, bool twice) {
    Bench bench(std::string(twice ? "two TRIM_REQs" : "TRIM_REQ") + " during a search, comparator flips at " +
                    std::to_string(flip) + ", phase " + nanoseconds(phase) + ", request " + nanoseconds(delay) +
                    " after release",
                phase, flip);
    const long release = releaseTime(phase);
    bench.at(release, [&bench] { bench.setReset(true); });
    bench.request(release + delay);
    if (twice) bench.request(release + delay + 2 * requestWidth + 13100);
    bench.runUntil(release + 160 * trimPeriod);
    checkTrace(checks, bench, release);

    const long first = checkSearch(checks, bench, release, flip, "power-up search");
    if (first < 0) return;
    if (bench.whenPin(searchPin, true, first) > 0) checkSearch(checks, bench, first, flip, "requested search");
    checks.expect(!bench.trace.back().pins.busy && !bench.trace.back().pins.own, bench.name, "the array is not handed back");
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Checks checks;

    for (long phase : trimPhases) {
        // power-up, including both ends of the range
        for (int flip : {34, 1, lastCode, 0, neverFlips}) powerUp(checks, phase, flip);

        // requests after power-up, at several points against CLK
        for (long delay : {5013100L, 5047900L, 5080300L})
            for (int flip : {17, 0, neverFlips}) requestDuringWrites(checks, phase, flip, delay);

        // requests during the power-up search, its settle clocks and just after
        for (long delay = 37100; delay < 45 * trimPeriod; delay += 41300)
            requestDuringSearch(checks, phase, 34, delay, false);
        requestDuringSearch(checks, phase, 34, 900000, true);
        requestDuringSearch(checks, phase, 0, 350000, false);
    }

    std::printf("%d checks run\n", checks.count);
    std::printf("trim_rtl.failures = %d\n", checks.failed);
    return 0;
}
