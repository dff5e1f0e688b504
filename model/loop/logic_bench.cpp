#include "analysis.hpp"
#include "loop.hpp"
#include "runs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <memory>
#include <string>
#include <vector>

// the tt nominal set: the schematic DCO range (350 to 1232 MHz), a 100 ps step at 1.15 V, an ideal window
static Parameters nominal()
{
    Parameters p;
    p.path = "nominal parameters of the logic bench";
    p.vdd = 1.8;
    p.temp = 27;
    for (int band = 0; band < 64; ++band)
        for (int fine : {0, 255})
            p.dco_period[band].push_back({fine, 812 + 38.873 * band - 0.11725 * band * band + 0.2406 * fine});
    p.dco_supply_ppm_per_mv = 300;
    p.dco_temp_ppm_per_c = -600;
    for (double vtdc = 0.85; vtdc < 1.66; vtdc += 0.05)
        p.tdc_step.push_back({vtdc, 100 * std::pow(0.6 / (vtdc - 0.55), 1.5)});
    p.tdc_dither = {0, 0.25, 0.5, 0.75};
    p.tdc_window.push_back({-100, 0});
    for (int count = 1; count <= 8; ++count)
        p.tdc_window.push_back({100.0 * count, double(count)});
    p.tdc_load_ms = 0.053;
    p.conv_event_share = 0.0066;
    p.conv_bleed_ms = 0.0204;
    p.conv_decap_pf = 300;
    p.ring_white_dbc = -103;
    p.ring_flicker_corner_hz = 200e3;
    return p;
}

struct Session {
    Parameters p;
    Presets presets;
    std::unique_ptr<Loop> loop;
    std::vector<Edge> edges;

    // extra writes go in just before the control word, so that presets are loaded when the loop starts
    Session(const Parameters& parameters, double fcw, int control, LoopOptions options = {}, const Writes& extra = {})
        : p(parameters)
    {
        presets = find_presets(p, fcw, {p.vdd, p.temp}, options.period_scale);
        if (options.vtdc_start == 0)
            options.vtdc_start = settled_vtdc(p, presets.supply / double(1 << reg::supply_bits), p.vdd);
        loop = std::make_unique<Loop>(p, options);
        Writes writes = start_writes(fcw, presets, control, 0, true);
        writes.insert(writes.end() - 1, extra.begin(), extra.end());
        for (const auto& write : writes)
            loop->write(write.first, write.second);
    }

    void run(long cycles)
    {
        for (long n = 0; n < cycles; ++n)
            edges.push_back(loop->step());
    }

    bool run_until(long cycles, const std::function<bool(const Edge&)>& done)
    {
        for (long n = 0; n < cycles; ++n) {
            edges.push_back(loop->step());
            if (done(edges.back()))
                return true;
        }
        return false;
    }

    // register value after the port has settled on the address
    int read(int address)
    {
        loop->read(address);
        run(2);
        return edges.back().read_data;
    }

    long first_lock() const
    {
        for (const Edge& edge : edges)
            if (edge.lock)
                return edge.cycle;
        return -1;
    }

    long drops_after(long cycle) const
    {
        long drops = 0;
        for (const Edge& edge : edges)
            if (edge.cycle > cycle && !edge.lock)
                ++drops;
        return drops;
    }

    double lock_us() const
    {
        std::vector<double> time;
        std::vector<bool> lock;
        for (const Edge& edge : edges)
            if (edge.cycle >= 2) {
                time.push_back(edge.time_s - 2 * reference_period_s);
                lock.push_back(edge.lock);
            }
        return 1e6 * lock_time(time, lock);
    }

    double rms_phase_ps(double fcw, size_t last) const
    {
        std::vector<Edge> tail(edges.end() - last, edges.end());
        std::vector<double> phase = output_phase_ps(tail, fcw);
        double mean = 0, square = 0;
        for (double value : phase)
            mean += value / phase.size();
        for (double value : phase)
            square += (value - mean) * (value - mean) / phase.size();
        return std::sqrt(square);
    }
};

struct Outcome {
    bool passed;
    std::string detail;
};

static const int tracking = reg::enable | reg::calibration | reg::selection_dither | reg::substep_dither;
static const int preset = tracking | reg::preset_start;

// lock from reset, held over the last 1,000 of 3,000 cycles, and the fine code where it ended
static Outcome lock_from_reset(double fcw, double period_scale, bool fine_inside)
{
    LoopOptions options;
    options.seed = 101;
    options.period_scale = period_scale;
    Session session(nominal(), fcw, tracking, options);
    session.run(3000);
    double lock = session.lock_us();
    double rms = session.rms_phase_ps(fcw, 1000);
    const Edge& last = session.edges.back();
    char detail[160];
    std::snprintf(detail, sizeof detail, "lock after %.2f us in band %d fine %d, output phase rms %.1f ps", lock,
                  last.coarse, last.fine, rms);
    bool ok = lock <= 20 && session.drops_after(session.edges.size() - 1000) == 0 && rms < 50;
    if (fine_inside)
        ok = ok && last.fine >= 26 && last.fine <= 229;
    return {ok, detail};
}

// the table stretched so that 625 MHz falls at fine code 250 of its nearest band
static Outcome band_edge()
{
    Parameters p = nominal();
    Presets presets = find_presets(p, 6.25, {p.vdd, p.temp});
    return lock_from_reset(6.25, 1600 / dco_period_ps(p, presets.band, 250, {p.vdd, p.temp}, 1), true);
}

static Outcome retiming(double fcw)
{
    LoopOptions options;
    options.seed = 103;
    options.retime_window_ps = 300;
    Session session(nominal(), fcw, preset, options);
    session.run(2000);
    long locked = session.first_lock();
    long drops = locked < 0 ? -1 : session.drops_after(locked);
    long ambiguous = session.loop->ambiguous_samples();
    std::string detail = std::to_string(ambiguous) + " count samples resolved at random, " +
                         std::to_string(drops) + " unlocked cycles after lock";
    return {locked >= 0 && drops == 0 && ambiguous >= 200, detail};
}

static Outcome calibration_fails()
{
    // every step three times too long: no supply code reaches a sixteenth of the period
    Parameters p = nominal();
    for (auto& point : p.tdc_step)
        point.second *= 3;
    Session session(p, 6.25, preset, {}, {{reg::lms_shift, 0}, {reg::preset_supply, (1 << reg::supply_bits) - 8}});
    bool failed = session.run_until(40000, [](const Edge& edge) {
        return edge.read_address == reg::status && (edge.read_data & reg::status_lms_fail);
    });
    long locked = session.first_lock();
    long drops = locked < 0 ? -1 : session.drops_after(locked);
    int supply = session.read(reg::supply);
    std::string detail = "failure flag " + std::string(failed ? "set" : "never set") + " after " +
                         std::to_string(session.edges.size()) + " cycles, supply code " + std::to_string(supply) +
                         ", " + std::to_string(drops) + " unlocked cycles after lock";
    return {failed && locked >= 0 && drops == 0, detail};
}

static Outcome relock()
{
    Session session(nominal(), 6.25, preset);
    session.run(1000);
    bool locked = session.edges.back().lock;
    session.loop->disturb(0.5);
    long disturbed = session.edges.back().cycle;
    session.run(3000);
    std::vector<double> time;
    std::vector<bool> lock;
    for (const Edge& edge : session.edges)
        if (edge.cycle > disturbed) {
            time.push_back((edge.cycle - disturbed) * reference_period_s);
            lock.push_back(edge.lock);
        }
    double again;
    try {
        again = 1e6 * lock_time(time, lock);
    } catch (const std::exception&) {
        return {false, "no lock after the half-period step"};
    }
    char detail[80];
    std::snprintf(detail, sizeof detail, "relock %.2f us after the step", again);
    return {locked && again <= 20, detail};
}

static Outcome fcw_refused()
{
    Session session(nominal(), 6.25, preset);
    session.run(1000);
    std::string detail;
    bool ok = session.edges.back().lock;
    const int integer_byte = std::lround(6.25 * 1048576) >> 16;
    for (double word : {7.5, 5.0}) {
        long value = std::lround(word * 1048576);
        session.loop->write(reg::fcw_low, value & 0xFFFF);
        session.loop->write(reg::fcw_high, value >> 16);
        session.run(4);
        int status = session.read(reg::status);
        int high = session.read(reg::fcw_high);
        ok = ok && (status & reg::status_fcw_refused) && high == integer_byte && (status & reg::status_lock);
        char text[96];
        std::snprintf(text, sizeof text, "FCW %g: status 0x%02x, FCW bits 23 to 16 0x%02x, ", word, status, high);
        detail += text;
    }
    long value = std::lround(6.25 * 1048576);
    session.loop->write(reg::fcw_low, value & 0xFFFF);
    session.loop->write(reg::fcw_high, value >> 16);
    session.run(4);
    int status = session.read(reg::status);
    ok = ok && !(status & reg::status_fcw_refused);
    char text[48];
    std::snprintf(text, sizeof text, "FCW 6.25 again: status 0x%02x", status);
    detail += text;
    return {ok, detail};
}

static Outcome supply_held()
{
    auto moved = [](double fcw) {
        int code = find_presets(nominal(), fcw, {1.8, 27}).supply + 10;
        Session session(nominal(), fcw, preset, {}, {{reg::preset_supply, code}});
        session.run(6000);
        return session.read(reg::supply) - code;
    };
    int integer = moved(6.0), fractional = moved(6.25);
    return {integer == 0 && fractional != 0, "supply code moved " + std::to_string(integer) + " at FCW 6.0 and " +
                                                 std::to_string(fractional) + " at FCW 6.25"};
}

static Outcome dither_sign()
{
    const double fcw = 6.25 + 1.0 / 4096;
    auto rms = [&](double sign, bool& used) {
        LoopOptions options;
        options.ring_noise = false;
        options.dither_sign = sign;
        Session session(nominal(), fcw, preset, options);
        session.run(20000);
        used = false;
        for (const Edge& edge : session.edges)
            used = used || edge.dither != 0;
        return session.rms_phase_ps(fcw, 8192);
    };
    bool used_true, used_flipped;
    double right = rms(1, used_true), flipped = rms(-1, used_flipped);
    char detail[160];
    std::snprintf(detail, sizeof detail, "output phase rms %.1f ps with the dither delay, %.1f ps with it reversed%s",
                  right, flipped, used_true ? "" : ", dither code never moved");
    return {used_true && right < 0.7 * flipped, detail};
}

// the selection keeps the start edge at least half a step before the sampling edge, dither included, with the
// dither span of 0.9 step that the TDC bench measures at tt and ff. Each edge is held to its own step, since
// vtdc is still settling from the preset start just after lock.
static Outcome no_late_edge()
{
    const double fcw = 6.25 + 1.0 / 4096;
    Parameters p = nominal();
    p.tdc_dither = {0, 0.3, 0.6, 0.9};
    Session session(p, fcw, preset);
    session.run(6000);
    long locked = session.first_lock();
    double margin = 1e9, earliest = 0, step = 0;
    for (const Edge& edge : session.edges)
        if (locked >= 0 && edge.cycle > locked && edge.dither == 3 && edge.start_ps - edge.step_ps / 2 < margin) {
            margin = edge.start_ps - edge.step_ps / 2;
            earliest = edge.start_ps;
            step = edge.step_ps;
        }
    char detail[160];
    std::snprintf(detail, sizeof detail,
                  "start edge at least %.1f ps before the sampling edge with dither code 3, %.1f ps past half its "
                  "%.1f ps step", earliest, margin, step);
    return {locked >= 0 && step > 0 && margin >= 0, detail};
}

static Outcome band_hop()
{
    // 80 C at the drift_hold row's rate of 165 C in 10 ms, from lock
    auto start = std::make_shared<double>(1e300);
    LoopOptions options;
    options.conditions = [start](double t) {
        double share = std::clamp((t - *start) / 4.85e-3, 0.0, 1.0);
        return Conditions{1.8, 27 + 80 * share};
    };
    Session session(nominal(), 6.25, preset, options);
    session.run(1000);
    int band = session.edges.back().coarse;
    *start = session.edges.back().time_s;
    bool locked = session.edges.back().lock;
    long lost = -1;
    Edge edge;
    for (long n = 0; n < 485000 && lost < 0; ++n) {
        edge = session.loop->step();
        if (!edge.lock)
            lost = n;
    }
    std::string detail = "band " + std::to_string(band) + " to " + std::to_string(edge.coarse) +
                         (lost < 0 ? ", lock held" : ", lock lost after " + std::to_string(lost) + " cycles of drift");
    return {locked && lost < 0 && edge.coarse != band, detail};
}

static Outcome preset_entry()
{
    Session session(nominal(), 6.25, preset);
    session.run_until(100, [&](const Edge&) { return !session.loop->writing(); });
    long written = session.edges.back().cycle;
    bool reached = session.run_until(2, [](const Edge& edge) {
        return edge.read_address == reg::status && ((edge.read_data >> 4) & 7) == 6;
    });
    return {reached, std::string("PLL state ") + (reached ? "within" : "not within") +
                         " 2 cycles of the control write at cycle " + std::to_string(written)};
}

int main()
{
    std::vector<std::pair<std::string, std::function<Outcome()>>> cases = {
        {"lock from reset at FCW 5.6", [] { return lock_from_reset(5.6, 1, false); }},
        {"lock from reset at FCW 6.25", [] { return lock_from_reset(6.25, 1, false); }},
        {"lock from reset at FCW 7.2", [] { return lock_from_reset(7.2, 1, false); }},
        {"target at a band edge", band_edge},
        {"preset start enters the PLL", preset_entry},
        {"retiming either way at FCW 6.0", [] { return retiming(6.0); }},
        {"retiming either way at FCW 6.25", [] { return retiming(6.25); }},
        {"calibration that cannot succeed", calibration_fails},
        {"relock after a half-period step", relock},
        {"FCW outside 5.6 to 7.2 refused", fcw_refused},
        {"supply code held at an integer word", supply_held},
        {"sub-step dither sign", dither_sign},
        {"no late start edge in lock with the dither", no_late_edge},
        {"tracking band hop under drift", band_hop},
    };

    int failures = 0;
    for (const auto& entry : cases) {
        Outcome outcome;
        try {
            outcome = entry.second();
        } catch (const std::exception& error) {
            outcome = {false, error.what()};
        }
        if (!outcome.passed)
            ++failures;
        std::printf("%s %s: %s\n", outcome.passed ? "PASS" : "FAIL", entry.first.c_str(), outcome.detail.c_str());
        std::fflush(stdout);
    }
    std::printf("failures = %d\n", failures);
    std::printf("cases = %zu\n", cases.size());
    return 0;
}
