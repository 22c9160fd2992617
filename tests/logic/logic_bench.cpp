#include "model/loop.hpp"
#include "model/parameters.hpp"
#include "model/registers.hpp"
#include "tests/loop_records.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdint>
#include <functional>
#include <iostream>
#include <set>
#include <string>
#include <vector>

namespace {

using model::Loop;
using model::Parameters;
namespace reg = model::registers;

const double reference_hz = 50e6;
const unsigned default_margin = 13;
const double search_timeout = 200e-6;
const double change_timeout = 20e-6;
const double poll = 0.1e-6;

// STATUS state codes and CTRL irq enables
const unsigned state_hold = 11;
const std::uint32_t irq_on_loss_of_reference = 1u << 10;

// a check that fails many times in one case, such as once a reference cycle, counts once
struct Bench {
    int failures = 0;
    bool broken = false;
    std::string current;
    std::set<std::string> seen;
    std::set<std::string> printed;

    void check(bool ok, const std::string& what)
    {
        if (ok || !seen.insert(what).second)
            return;
        ++failures;
        std::printf("FAIL %s: %s\n", current.c_str(), what.c_str());
    }

    // a figure is printed once, so a change repeated to reach the next one is not printed again
    void figure(const std::string& name, double value)
    {
        if (!printed.insert(name).second)
            return;
        std::printf("%s = %.6g\n", name.c_str(), value);
    }

    // A case that throws could not run: it counts as a failure and the bench exits non-zero.
    void run(const std::string& name, const std::function<void()>& body)
    {
        current = name;
        seen.clear();
        int before = failures;
        try {
            body();
        } catch (const std::exception& error) {
            ++failures;
            broken = true;
            std::printf("FAIL %s: could not run: %s\n", name.c_str(), error.what());
            return;
        }
        std::printf("case %s: %s\n", name.c_str(), failures == before ? "pass" : "fail");
    }
};

Bench bench;

std::uint32_t control(unsigned ratio, bool start)
{
    return reg::enable | reg::ratio(ratio) | (start ? reg::start : 0u);
}

// the band and trim that the controller should choose, worked from the tuning table in doubles
struct Expected {
    bool available = false;
    int band = 0;
    int trim = 0;
    bool tie = false;
};

double tuning_at(const Parameters& p, int band, double v, double scale)
{
    const std::vector<double>& volts = p.tuning_v;
    const std::vector<double>& hz = p.tuning_hz[band];
    std::size_t k = 1;
    while (k + 1 < volts.size() && v > volts[k])
        ++k;
    return scale * (hz[k - 1] + (hz[k] - hz[k - 1]) * (v - volts[k - 1]) / (volts[k] - volts[k - 1]));
}

Expected expected_choice(const Parameters& p, unsigned ratio, double scale, unsigned margin_code)
{
    Expected e;
    double target = ratio * reference_hz;
    double margin = margin_code / 256.0;
    double best = 2.0;
    double second = 2.0;
    for (int band = 0; band < 4; ++band) {
        double low = tuning_at(p, band, p.taps_v[0], scale);
        double middle = tuning_at(p, band, p.taps_v[1], scale);
        double high = tuning_at(p, band, p.taps_v[2], scale);
        if (!(low < middle && middle < high))
            continue;
        if (low > target * (1.0 - margin) || high < target * (1.0 + margin))
            continue;
        double distance = target >= middle ? (target - middle) / (high - middle) : (middle - target) / (middle - low);
        if (distance < best) {
            second = best;
            best = distance;
            e.band = band;
            e.available = true;
        } else if (distance < second) {
            second = distance;
        }
    }
    if (!e.available)
        return e;
    e.tie = second - best < 0.03;

    // Icp x Kvco / N = 16.15 uA x 550 MHz/V / 12, Kvco the slope at the target of the parabola through
    // the three taps, held within half and twice the mean slope, with the pump's codes at
    // (35/100)(12 + 3 k) uA
    double low = tuning_at(p, e.band, p.taps_v[0], scale);
    double middle = tuning_at(p, e.band, p.taps_v[1], scale);
    double high = tuning_at(p, e.band, p.taps_v[2], scale);
    double nominal = 1.2 / p.vdd_v;
    double below = (middle - low) / ((p.taps_v[1] - p.taps_v[0]) * nominal);
    double above = (high - middle) / ((p.taps_v[2] - p.taps_v[1]) * nominal);
    double mean = (below + above) / 2.0;
    double kvco = target >= middle ? mean + (above - below) * best : mean - (above - below) * best;
    kvco = std::clamp(kvco, mean / 2.0, 2.0 * mean);
    double current = 16.15e-6 * 550e6 / 12.0 * ratio / kvco * 100.0 / 35.0;
    e.trim = std::clamp(static_cast<int>(std::lround((current - 12e-6) / 3e-6)), 0, 15);
    return e;
}

// first time from now at which the lock pin is high, or a negative number
double run_to_lock(Loop& loop, double timeout)
{
    double end = loop.state().time + timeout;
    while (loop.state().time < end) {
        if (loop.state().pins.lock)
            return loop.state().time;
        loop.run_for(poll);
    }
    return -1.0;
}

// time of the first recorded reference cycle after from with the lock pin high, or a negative number
double first_locked_cycle(const Loop& loop, double from)
{
    for (const auto& cycle : loop.history())
        if (cycle.time > from && cycle.lock)
            return cycle.time;
    return -1.0;
}

bool near(double value, double target, double fraction)
{
    return std::fabs(value - target) <= fraction * target;
}

// enable, wait for the bias, start; returns the time of first lock or a negative number
double start_up(Loop& loop, unsigned ratio)
{
    bench.check(!loop.write(reg::control, control(ratio, false)), "pslverr on enable");
    loop.run_for(6e-6);
    double start = loop.state().time;
    bench.check(!loop.write(reg::control, control(ratio, true)), "pslverr on start");
    double locked = run_to_lock(loop, search_timeout);
    bench.check(locked > 0.0, "no lock within 200 us of start at ratio " + std::to_string(ratio));
    if (locked < 0.0)
        return locked;

    // the tile's clock stays off until first lock
    loop.run_for(2e-6);
    double first = first_locked_cycle(loop, start);
    bench.figure("start_up_lock_ratio" + std::to_string(ratio) + "_us", (first - start) * 1e6);
    for (const auto& cycle : loop.history())
        if (cycle.time > start && cycle.time < first)
            bench.check(!cycle.clk_en, "clk_en high before first lock");
    bench.check(loop.state().pins.clk_en, "clk_en low 2 us after lock");
    return locked;
}

void check_locked(Loop& loop, unsigned ratio)
{
    std::uint32_t status = loop.read(reg::status);
    bench.check(status & reg::lock, "STATUS lock low at ratio " + std::to_string(ratio));
    bench.check(!(status & reg::busy), "STATUS busy high in lock at ratio " + std::to_string(ratio));
    double frequency = recent_frequency(loop, 20);
    bench.check(near(frequency, ratio * reference_hz, 0.001),
                "ring at " + std::to_string(frequency * 1e-6) + " MHz, not " + std::to_string(ratio * 50) + " MHz");
}

// every ratio's band and trim against the tuning table
void check_table(Loop& loop, const Parameters& p, double scale, unsigned margin_code = default_margin)
{
    std::uint32_t bands = loop.read(reg::bands);
    std::uint32_t trims = loop.read(reg::trims);
    for (unsigned n = 6; n <= 12; ++n) {
        Expected e = expected_choice(p, n, scale, margin_code);
        std::string tag = "ratio " + std::to_string(n);
        bench.check(reg::available(bands, n) == e.available, tag + " availability differs from the tuning table");
        if (!e.available || !reg::available(bands, n))
            continue;
        bench.check(e.tie || static_cast<int>(reg::band_of(bands, n)) == e.band,
                    tag + " in band " + std::to_string(reg::band_of(bands, n)) + ", expected " + std::to_string(e.band));
        if (static_cast<int>(reg::band_of(bands, n)) == e.band)
            bench.check(std::abs(static_cast<int>(reg::trim_of(trims, n)) - e.trim) <= 1,
                        tag + " trim " + std::to_string(reg::trim_of(trims, n)) + ", expected " + std::to_string(e.trim));
    }
}

// one ratio change from lock: clock off from the write to lock, relock, overshoot and shortest period
void change(Loop& loop, unsigned from, unsigned to)
{
    std::string name = "ratio" + std::to_string(from) + "_to_" + std::to_string(to);
    bench.check(!loop.write(reg::control, control(to, false)), name + ": pslverr on a legal ratio");
    double written = loop.state().time;
    bench.check(!loop.state().pins.clk_en, name + ": clk_en high just after the write");
    bench.check(!loop.state().pins.lock, name + ": lock high just after the write");
    double locked = run_to_lock(loop, change_timeout);
    bench.check(locked > 0.0, name + ": no lock within 20 us");
    if (locked < 0.0)
        return;

    loop.run_for(2e-6);
    locked = first_locked_cycle(loop, written);
    double higher = std::max(from, to) * reference_hz;
    double fastest = 0.0;
    for (const auto& cycle : loop.history()) {
        if (cycle.time <= written || cycle.time >= locked)
            continue;
        fastest = std::max(fastest, cycle.frequency_hz);
        bench.check(!cycle.clk_en, name + ": clk_en high between the write and lock");
    }
    double shortest = loop.shortest_ring_period(written, locked);
    double shortest_gated = loop.shortest_ring_period(locked, loop.state().time);
    double worst = 0.0;
    for (const auto& cycle : loop.history())
        if (cycle.time >= locked && cycle.clk_en)
            worst = std::max(worst, std::fabs(cycle.frequency_hz / (to * reference_hz) - 1.0));
    bench.figure("error_after_lock_" + name + "_ppm", worst * 1e6);
    bench.check(worst <= 0.001, name + ": the ring is more than 0.1% off in a cycle with clk_en high");
    bench.check(shortest_gated >= 1.0 / (to * reference_hz * 1.02),
                name + ": a clk_vco period after lock is more than 2% short (" + std::to_string(shortest_gated * 1e12) + " ps)");
    bench.figure("overshoot_" + name + "_pct", std::max(0.0, 100.0 * (fastest - higher) / higher));
    bench.figure("shortest_period_" + name + "_ps", shortest * 1e12);
    bench.figure("lock_flag_" + name + "_us", (locked - written) * 1e6);
    check_locked(loop, to);
}

Parameters load(const std::string& folder, const std::string& name)
{
    return model::read_parameters(folder + "/" + name);
}

}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: shoclk-logic-bench CASES_FOLDER\n";
        return 2;
    }
    std::string folder = argv[1];

    Parameters typical;
    Parameters fast;
    Parameters uncovered;
    Parameters drift;
    try {
        typical = load(folder, "typical.params");
        fast = load(folder, "fast_ring.params");
        uncovered = load(folder, "uncovered.params");
        drift = load(folder, "drift.params");
    } catch (const std::exception& error) {
        std::cerr << "shoclk-logic-bench: " << error.what() << "\n";
        return 2;
    }

    // start-up at every ratio
    for (unsigned n = 6; n <= 12; ++n) {
        bench.run("start_up_ratio" + std::to_string(n), [&] {
            Loop loop(typical);
            if (start_up(loop, n) < 0.0)
                return;
            check_locked(loop, n);
            check_table(loop, typical, 1.0);
            std::uint32_t status = loop.read(reg::status);
            bench.check(!(status & (reg::loss_of_lock | reg::loss_of_reference | reg::calibration_failed)),
                        "a loss or cal_fail flag after a clean start-up");
        });
    }

    // a search on a ring as fast as the fast corner's, band 3 at 1.1 GHz at the high tap
    bench.run("fast_ring_search", [&] {
        Loop loop(fast);
        if (start_up(loop, 12) < 0.0)
            return;
        check_locked(loop, 12);
        check_table(loop, fast, 1.0);
        std::uint32_t counts = loop.read(reg::counts);
        double expected = tuning_at(fast, 3, fast.taps_v[2], 1.0) * 256.0 / (6.0 * reference_hz);
        bench.check(((counts >> 16) & 3u) == 3u && ((counts >> 18) & 3u) == 2u, "last count is not band 3 at the high tap");
        bench.check(std::fabs((counts & 0xffffu) - expected) <= 2.0,
                    "band 3 high-tap count " + std::to_string(counts & 0xffffu) + ", expected " + std::to_string(expected));
        bench.figure("fast_band3_high_count", counts & 0xffffu);
        std::uint32_t status = loop.read(reg::status);
        bench.check(!(status & reg::loss_of_reference), "loss of reference flagged during the fast search");
    });

    // every ratio change in both directions, within and across bands
    bench.run("ratio_changes", [&] {
        Loop loop(typical);
        if (start_up(loop, 6) < 0.0)
            return;
        unsigned present = 6;
        for (unsigned from = 6; from <= 12; ++from)
            for (unsigned to = 6; to <= 12; ++to) {
                if (from == to)
                    continue;
                if (present != from)
                    change(loop, present, from);
                change(loop, from, to);
                present = to;
            }
        std::uint32_t status = loop.read(reg::status);
        bench.check(!(status & reg::loss_of_lock), "loss of lock raised by a routine ratio change");
    });

    // STATUS read 20 ns after a ratio write at pclk 100 MHz: the read follows the write back to
    // back, so its data is sampled two pclk cycles after the edge that took the write's data
    bench.run("status_after_write", [&] {
        Loop loop(typical);
        loop.set_pclk(100e6);
        if (start_up(loop, 12) < 0.0)
            return;
        loop.write(reg::control, control(10, false));
        double written = loop.state().time;
        std::uint32_t status = loop.read(reg::status);
        double after = loop.state().time - written;
        bench.figure("status_read_after_write_ns", after * 1e9);
        bench.check(std::fabs(after - 20e-9) < 1e-15, "STATUS not sampled 20 ns after the write");
        bench.check(!(status & reg::lock), "STATUS lock high just after a ratio write");
        bench.check(status & reg::busy, "STATUS busy low just after a ratio write");
    });

    // loss of reference in lock and its return
    bench.run("reference_loss_in_lock", [&] {
        Loop loop(typical);
        loop.set_pclk(100e6);
        if (start_up(loop, 12) < 0.0)
            return;
        loop.write(reg::control, control(12, false) | irq_on_loss_of_reference);
        loop.run_for(5e-6);
        bench.check(!loop.state().pins.irq, "irq high in lock");
        double before = loop.state().vc1;
        loop.stop_reference(true);
        loop.run_for(0.2e-6);
        bench.check(!loop.state().pins.cp_en && loop.state().pins.rst, "pump on or detector released 0.2 us after the reference stopped");
        loop.run_for(9.8e-6);
        bench.check(!loop.state().pins.lock, "lock high with the reference stopped for 10 us");
        std::uint32_t status = loop.read(reg::status);
        bench.check(status & reg::loss_of_reference, "loss of reference not flagged after 10 us");
        bench.check(loop.state().pins.irq, "irq low with loss of reference flagged and enabled");
        double moved = loop.state().vc1 - before;
        bench.figure("reference_loss_c1_mv", moved * 1e3);
        bench.check(std::fabs(moved) < 0.1, "C1 moved 100 mV or more while the reference was away");
        loop.stop_reference(false);
        double back = loop.state().time;
        double locked = run_to_lock(loop, 40e-6);
        bench.check(locked > 0.0, "no lock within 40 us of the reference's return");
        if (locked > 0.0) {
            bench.figure("relock_after_reference_us", (locked - back) * 1e6);
            loop.run_for(2e-6);
            check_locked(loop, 12);
        }
        loop.write(reg::status, reg::loss_of_reference);
        bench.check(!(loop.read(reg::status) & reg::loss_of_reference), "loss of reference did not clear on a write of 1");
        loop.run_for(0.1e-6);
        bench.check(!loop.state().pins.irq, "irq high after the flag was cleared");
    });

    // a second ratio write before the first was taken
    bench.run("back_to_back_writes", [&] {
        Loop loop(typical);
        loop.set_pclk(100e6);
        if (start_up(loop, 12) < 0.0)
            return;
        loop.write(reg::control, control(7, false));
        loop.write(reg::control, control(11, false));
        double locked = run_to_lock(loop, 2.0 * change_timeout);
        bench.check(locked > 0.0, "no lock after two quick ratio writes");
        if (locked < 0.0)
            return;
        loop.run_for(2e-6);
        check_locked(loop, 11);
        bench.check(loop.state().pins.ratio == 11, "divider ratio is not the last one written");
    });

    // loss of reference during the band search
    bench.run("reference_loss_in_search", [&] {
        Loop loop(typical);
        loop.set_pclk(100e6);
        loop.write(reg::control, control(12, false));
        loop.run_for(6e-6);
        loop.write(reg::control, control(12, true));
        loop.run_for(30e-6);
        bench.check(loop.read(reg::status) & reg::busy, "not busy 30 us into the search");
        loop.stop_reference(true);
        loop.run_for(10e-6);
        bench.check(loop.read(reg::status) & reg::loss_of_reference, "loss of reference not flagged during the search");
        loop.stop_reference(false);
        double locked = run_to_lock(loop, search_timeout);
        bench.check(locked > 0.0, "no lock after the reference returned during the search");
        if (locked < 0.0)
            return;
        loop.run_for(2e-6);
        check_locked(loop, 12);
        check_table(loop, typical, 1.0);
    });

    // The same drift on the pump as measured: its source current holds to within 0.1 V of vdd, so
    // band 2 follows the ring to 0.7 times with vctrl near 1.0 V, on the straight line beyond the
    // tuning table's top, and the loop keeps its lock.
    bench.run("drift_within_compliance", [&] {
        const unsigned margin = 5;
        Loop loop(typical);
        loop.write(reg::timing, margin | (256u << 8));
        if (start_up(loop, 12) < 0.0)
            return;
        unsigned band_before = reg::band_of(loop.read(reg::bands), 12);
        for (int step = 1; step <= 50; ++step) {
            loop.scale_ring(1.0 - 0.3 * step / 50.0);
            loop.run_for(4e-6);
            bench.check(loop.state().pins.lock, "lock lost during a drift the pump can follow");
        }
        loop.run_for(2e-6);
        std::uint32_t status = loop.read(reg::status);
        bench.check(!(status & reg::loss_of_lock), "loss of lock flagged during a drift the pump can follow");
        bench.check(reg::band_of(loop.read(reg::bands), 12) == band_before, "the band changed during a drift the pump can follow");
        bench.check(loop.state().vctrl < typical.vdd_v - 0.1, "vctrl beyond the pump's table");
        check_locked(loop, 12);
        bench.figure("drift_held_vctrl_v", loop.state().vctrl);
    });

    // A slow drift that the present band cannot hold, so a new search must follow. The ring slows
    // to 0.7 times over 200 us, and the source current is cut to zero from 1.0 V, so band 2 cannot
    // follow. Band 3 then reaches 600 MHz only 4% inside its high tap, so the drift margin is 2%.
    bench.run("drift_beyond_band", [&] {
        const unsigned margin = 5;
        Loop loop(drift);
        loop.write(reg::timing, margin | (256u << 8));
        if (start_up(loop, 12) < 0.0)
            return;
        unsigned band_before = reg::band_of(loop.read(reg::bands), 12);
        double scale = 1.0;
        for (int step = 1; step <= 50; ++step) {
            scale = 1.0 - 0.3 * step / 50.0;
            loop.scale_ring(scale);
            loop.run_for(4e-6);
        }
        double locked = run_to_lock(loop, search_timeout);
        bench.check(locked > 0.0, "no lock after the drift");
        if (locked < 0.0)
            return;
        loop.run_for(2e-6);
        std::uint32_t status = loop.read(reg::status);
        bench.check(status & reg::loss_of_lock, "loss of lock not flagged by the drift");
        unsigned band_after = reg::band_of(loop.read(reg::bands), 12);
        bench.check(band_after != band_before, "the band was not chosen again after the drift");
        check_locked(loop, 12);
        check_table(loop, drift, scale, margin);
        bench.figure("drift_band_before", band_before);
        bench.figure("drift_band_after", band_after);
        bench.figure("drift_vctrl_v", loop.state().vctrl);
    });

    // pclk commensurate with ref, healthy reference
    for (double pclk : {10e6, 25e6, 50e6}) {
        std::string name = "pclk_" + std::to_string(static_cast<int>(pclk / 1e6)) + "mhz";
        bench.run(name, [&] {
            Loop loop(typical);
            loop.set_pclk(pclk);
            if (start_up(loop, 12) < 0.0)
                return;
            loop.run_for(100e-6);
            std::uint32_t status = loop.read(reg::status);
            bench.check(!(status & reg::loss_of_reference), "loss of reference flagged on a healthy reference");
            bench.check(loop.state().pins.lock, "lock lost with a healthy reference");
        });
    }

    // a part whose bands leave ratio 12 uncovered
    bench.run("uncovered_ratio", [&] {
        Loop loop(uncovered);
        loop.write(reg::control, control(12, false));
        loop.run_for(6e-6);
        loop.write(reg::control, control(12, true));
        loop.run_for(search_timeout);
        std::uint32_t status = loop.read(reg::status);
        bench.check(status & reg::calibration_failed, "cal_fail not set");
        bench.check(status & reg::ratio_unavailable, "ratio_unavailable not set for ratio 12");
        bench.check(!(status & reg::busy), "busy after the search (hang)");
        bench.check(((status >> 8) & 0xfu) == state_hold, "sequencer not holding");
        bench.check(!loop.state().pins.clk_en && !loop.state().pins.lock, "clock or lock on for an unavailable ratio");
        bench.check(!reg::available(loop.read(reg::bands), 12), "ratio 12 marked available");
        check_table(loop, uncovered, 1.0);

        // an available ratio still locks
        loop.write(reg::control, control(10, false));
        double locked = run_to_lock(loop, change_timeout);
        bench.check(locked > 0.0, "no lock at ratio 10 after cal_fail");
        if (locked > 0.0) {
            loop.run_for(2e-6);
            check_locked(loop, 10);
        }
    });

    // a runaway in lock: the ring jumps up by 1.6 times
    bench.run("runaway", [&] {
        Loop loop(typical);
        if (start_up(loop, 12) < 0.0)
            return;
        loop.scale_ring(1.6);
        loop.run_for(1e-6);
        double locked = run_to_lock(loop, search_timeout);
        bench.check(locked > 0.0, "no lock after a runaway");
        if (locked < 0.0)
            return;
        loop.run_for(2e-6);
        check_locked(loop, 12);
        check_table(loop, typical, 1.6);
        bench.check(loop.read(reg::status) & reg::loss_of_lock, "loss of lock not flagged by a runaway");
    });

    // bus errors
    bench.run("bus", [&] {
        Loop loop(typical);
        bench.check(loop.write(reg::control, reg::enable | reg::ratio(13)), "ratio 13 accepted");
        bench.check(loop.write(reg::control, reg::enable | reg::ratio(5)), "ratio 5 accepted");
        bench.check(loop.read(reg::control) == reg::ratio(12), "CTRL changed by an illegal ratio");
        bench.check(loop.write(reg::bands, 1), "write to BANDS accepted");
        bench.check(loop.write(0x1c, 1), "write to an unused address accepted");
        bench.check(!loop.write(reg::timing, 0x00020010), "pslverr on TIMING");
        bench.check(loop.read(reg::timing) == 0x00020010, "TIMING reads back wrong");
    });

    std::printf("failures = %d\n", bench.failures);
    return bench.broken ? 1 : 0;
}
