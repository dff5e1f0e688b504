#include "tdc.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

static double crossing(double t0, double t1, double v0, double v1, double level)
{
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0);
}

static const std::vector<double>& times(const Table& table)
{
    const std::vector<double>& time = table.column("time");
    for (size_t i = 1; i < time.size(); ++i)
        if (time[i] < time[i - 1])
            throw std::runtime_error(table.path + ": time goes backwards at row " + std::to_string(i + 1));
    return time;
}

// Mid-supply crossings of a logic node, each taken once the node has gone on past 0.3 or 0.7 of vdd, so
// that a glitch near the middle counts as nothing.
static std::vector<double> toggles(const std::vector<double>& time, const std::vector<double>& signal, double vdd)
{
    std::vector<double> found;
    double half = 0.5 * vdd;
    bool high = signal.front() > half;
    double passed = time.front();
    for (size_t i = 1; i < signal.size(); ++i) {
        if ((signal[i - 1] < half) != (signal[i] < half))
            passed = crossing(time[i - 1], time[i], signal[i - 1], signal[i], half);
        if (!high && signal[i] > 0.7 * vdd) {
            found.push_back(passed);
            high = true;
        } else if (high && signal[i] < 0.3 * vdd) {
            found.push_back(passed);
            high = false;
        }
    }
    return found;
}

// every time at which cell k's two nodes cross, the moment an edge passes the cell
static std::vector<double> cell_crossings(const Table& table, int cell)
{
    const std::vector<double>& time = times(table);
    const std::vector<double>& a = table.column("v(xtdc.a" + std::to_string(cell) + ")");
    const std::vector<double>& b = table.column("v(xtdc.b" + std::to_string(cell) + ")");
    std::vector<double> found;
    for (size_t i = 1; i < time.size(); ++i) {
        double before = a[i - 1] - b[i - 1], after = a[i] - b[i];
        if ((before < 0) != (after < 0))
            found.push_back(crossing(time[i - 1], time[i], before, after, 0));
    }
    return found;
}

static std::vector<double> falling_edges(const std::vector<double>& time, const std::vector<double>& signal, double vdd)
{
    std::vector<double> inverted;
    for (double value : signal)
        inverted.push_back(vdd - value);
    return rising_edges(time, inverted, vdd);
}

static const double* first_after(const std::vector<double>& list, double t)
{
    auto next = std::upper_bound(list.begin(), list.end(), t);
    return next == list.end() ? nullptr : &*next;
}

static size_t within(const std::vector<double>& list, double from, double to)
{
    return std::upper_bound(list.begin(), list.end(), to) - std::upper_bound(list.begin(), list.end(), from);
}

TdcRun tdc_analyse(const Table& table, const TdcWindow& window)
{
    if (!(window.vdd > 0))
        throw std::runtime_error("--vdd must be positive");
    if (!(window.density > 0 && window.density <= 1))
        throw std::runtime_error("--density must lie in (0, 1]");
    const std::vector<double>& time = times(table);
    const std::vector<double>& vtdc = table.column("v(vtdc)");
    std::vector<double> rises = rising_edges(time, table.column("v(ref)"), window.vdd);
    size_t periods = window.periods;
    if (rises.size() < periods + 2)
        throw std::runtime_error(table.path + ": " + std::to_string(rises.size()) + " rising edges on v(ref), need " +
                                 std::to_string(periods + 2));

    TdcRun run;
    double open = rises[1], close = rises[1 + periods];
    run.vtdc_start = value_at(time, vtdc, open);
    run.vtdc_mean = integral(time, vtdc, open, close) / (close - open);
    double change = value_at(time, vtdc, close) - run.vtdc_start;
    run.drift = change / (close - open);
    run.period = (close - open) / periods;

    // events, one a pair state toggle, and the charge of one from how the period steps follow the events
    std::vector<double> events = toggles(time, table.column("v(xconverter.sa)"), window.vdd);
    std::vector<double> more = toggles(time, table.column("v(xconverter.sb)"), window.vdd);
    events.insert(events.end(), more.begin(), more.end());
    std::sort(events.begin(), events.end());
    std::vector<double> counts, steps;
    for (size_t m = 0; m < periods; ++m) {
        counts.push_back(within(events, rises[1 + m], rises[2 + m]));
        steps.push_back(value_at(time, vtdc, rises[2 + m]) - value_at(time, vtdc, rises[1 + m]));
        run.events += static_cast<int>(counts.back());
    }
    run.surplus = run.events - 4.0 * periods * window.density;
    double mean_count = 0, mean_step = 0;
    for (size_t m = 0; m < periods; ++m) {
        mean_count += counts[m] / periods;
        mean_step += steps[m] / periods;
    }
    double covariance = 0, variance = 0;
    for (size_t m = 0; m < periods; ++m) {
        covariance += (counts[m] - mean_count) * (steps[m] - mean_step);
        variance += (counts[m] - mean_count) * (counts[m] - mean_count);
    }
    if (variance > 0) {
        run.event_v = covariance / variance;
        run.event_measured = true;
        if (!(run.event_v > 0))
            throw std::runtime_error(table.path + ": vtdc does not rise with the events of a period");
    } else if (window.event_gain > 0) {
        run.event_v = window.event_gain * (window.vdd - run.vtdc_mean);
    }

    // the drift at the density's own mean rate of events, which the window holds only to within one event
    if (std::fabs(run.surplus) < 0.01 || run.event_v > 0) {
        run.has_net = true;
        run.net_drift = (change - run.surplus * run.event_v) / (close - open);
    }

    // Mean step of every tap 0 edge from 800 ps after the falling reference edge on that crosses all eight
    // cells before the next rising edge. Cell 0 is looked for from 200 ps after the tap edge, so that the
    // front that the opening gate makes, or a tap edge that meets it in the entry cell, is never taken for an
    // edge, as in the edge sums of the source deck.
    std::vector<double> taps = toggles(time, table.column("v(tap0)"), window.vdd);
    std::vector<std::vector<double>> cells;
    for (int cell = 0; cell < 8; ++cell)
        cells.push_back(cell_crossings(table, cell));
    std::vector<double> falls = falling_edges(time, table.column("v(ref)"), window.vdd);
    double total = 0;
    for (size_t m = 0; m < periods; ++m) {
        const double* fall = first_after(falls, rises[1 + m]);
        if (!fall || *fall > rises[2 + m])
            throw std::runtime_error(table.path + ": no falling edge of v(ref) after the rising edge at " +
                                     std::to_string(rises[1 + m] * 1e9) + " ns");
        double search = *fall + 0.8e-9, high = rises[2 + m];
        for (int attempt = 0; attempt < 12; ++attempt) {
            const double* tap = first_after(taps, search);
            if (!tap)
                break;
            const double* entry = first_after(cells[0], *tap + 200e-12);
            if (!entry)
                break;
            double t = *entry;
            bool reached = true;
            for (int cell = 1; cell < 8 && reached; ++cell) {
                const double* next = first_after(cells[cell], t);
                if (next)
                    t = *next;
                else
                    reached = false;
            }
            if (!reached || t > high)
                break;
            total += (t - *entry) / 7;
            ++run.edges;
            search = *tap + 50e-12;
        }
    }
    if (run.edges > 0)
        run.step_ps = 1e12 * total / run.edges;
    return run;
}

static Results common(const TdcRun& run)
{
    Results results = {{"edges", static_cast<double>(run.edges)}};
    if (run.edges > 0)
        results.push_back({"step_ps", run.step_ps});
    results.push_back({"vtdc_start_v", run.vtdc_start});
    results.push_back({"vtdc_mean_v", run.vtdc_mean});
    results.push_back({"drift_v_per_s", run.drift});
    results.push_back({"events", static_cast<double>(run.events)});
    results.push_back({"event_surplus", run.surplus});
    if (run.event_v > 0)
        results.push_back({run.event_measured ? "event_mv" : "event_given_mv", run.event_v * 1e3});
    if (run.has_net)
        results.push_back({"net_drift_v_per_s", run.net_drift});
    return results;
}

Results tdc_run(const Table& table, const TdcWindow& window)
{
    return common(tdc_analyse(table, window));
}

static TdcRun settling_run(const Table& table, const TdcWindow& window)
{
    TdcRun run = tdc_analyse(table, window);
    if (run.edges == 0)
        throw std::runtime_error(table.path + ": no edge crossed the chain");
    if (!run.has_net)
        throw std::runtime_error(table.path + ": the events of every period are equal and off the density's "
                                              "mean, so their charge cannot be told from the load (give --event-gain)");
    return run;
}

// The level that the converter holds is where the net drift of two runs at one code crosses zero, and the
// step there is interpolated in 1/step, which is near linear in vtdc. With a target step, the density that
// would hold the level of that step follows from the net drift there and the charge of one event.
Results tdc_settled(const Table& low, const Table& high, const TdcWindow& window, double reach_v, double target_ps)
{
    if (!(reach_v >= 0))
        throw std::runtime_error("--reach-mv must not be negative");
    TdcRun a = settling_run(low, window), b = settling_run(high, window);
    if (a.vtdc_mean > b.vtdc_mean)
        std::swap(a, b);
    if (b.vtdc_mean - a.vtdc_mean < 1e-4)
        throw std::runtime_error(low.path + " and " + high.path + " run within 0.1 mV of each other");
    double slope = (b.net_drift - a.net_drift) / (b.vtdc_mean - a.vtdc_mean);
    if (!(slope < 0))
        throw std::runtime_error("the net drift rises with vtdc (" + std::to_string(slope) +
                                 " /s), so the converter holds no level there");
    // with a target, the runs' own level is only reported, and left out where it lies beyond their reach
    double settled = a.vtdc_mean - a.net_drift / slope;
    bool beyond = settled < a.vtdc_mean - reach_v || settled > b.vtdc_mean + reach_v;
    if (beyond && !(target_ps > 0))
        throw std::runtime_error("vtdc settles at " + std::to_string(settled) + " V, beyond the reach of the runs at " +
                                 std::to_string(a.vtdc_mean) + " and " + std::to_string(b.vtdc_mean) + " V");
    auto along = [&](double fraction, double x, double y) { return x + fraction * (y - x); };
    double fraction = (settled - a.vtdc_mean) / (b.vtdc_mean - a.vtdc_mean);
    Results results;
    if (!beyond) {
        results.push_back({"settled_v", settled});
        results.push_back({"settled_step_ps", 1 / along(fraction, 1 / a.step_ps, 1 / b.step_ps)});
    }
    results.insert(results.end(), {{"drift_slope_per_s", slope},
                       {"settle_time_us", -1e6 / slope},
                       {"low_vtdc_v", a.vtdc_mean},
                       {"low_net_drift_v_per_s", a.net_drift},
                       {"low_step_ps", a.step_ps},
                       {"high_vtdc_v", b.vtdc_mean},
                       {"high_net_drift_v_per_s", b.net_drift},
                       {"high_step_ps", b.step_ps}});
    if (target_ps > 0) {
        if (a.step_ps == b.step_ps)
            throw std::runtime_error("the two runs give one step, so no vtdc of a " + std::to_string(target_ps) +
                                     " ps step follows");
        double at = (1 / target_ps - 1 / a.step_ps) / (1 / b.step_ps - 1 / a.step_ps);
        double level = along(at, a.vtdc_mean, b.vtdc_mean);
        if (level < a.vtdc_mean - reach_v || level > b.vtdc_mean + reach_v)
            throw std::runtime_error("a step of " + std::to_string(target_ps) + " ps lies at " + std::to_string(level) +
                                     " V, beyond the reach of the runs");
        double event_v = along(at, a.event_v, b.event_v);
        if (!(event_v > 0))
            throw std::runtime_error("no charge of an event is known, so no density follows (give --event-gain)");
        double density = window.density - along(at, a.net_drift, b.net_drift) * along(at, a.period, b.period) /
                                              (4 * event_v);
        if (!(density > 0 && density <= 1))
            throw std::runtime_error("a step of " + std::to_string(target_ps) + " ps asks for density " +
                                     std::to_string(density) + ", outside the skip range");
        results.push_back({"target_v", level});
        results.push_back({"target_density", density});
        results.push_back({"target_event_mv", event_v * 1e3});
    }
    return results;
}

// A run started at the settled level holds it if the level that its own net drift points to gives the
// same step within the tolerance, along the chain's line of 1/step against vtdc.
Results tdc_hold(const Table& table, const TdcWindow& window, double slope, double line_slope, double tolerance_pct)
{
    if (!(slope < 0))
        throw std::runtime_error("--slope must be negative, the net drift's fall with vtdc");
    if (!(line_slope > 0))
        throw std::runtime_error("--line-slope must be positive, the rise of 1/step with vtdc");
    if (!(tolerance_pct > 0))
        throw std::runtime_error("--tolerance-pct must be positive");
    TdcRun run = settling_run(table, window);
    double offset = -run.net_drift / slope;
    double moved = 1 / (1 / run.step_ps + line_slope * offset);
    double shift = 100 * std::fabs(moved - run.step_ps) / run.step_ps;
    if (shift > tolerance_pct)
        throw std::runtime_error(table.path + ": the converter does not hold vtdc at " +
                                 std::to_string(run.vtdc_mean) + " V, its net drift of " +
                                 std::to_string(run.net_drift) + " V/s leads to " +
                                 std::to_string(run.vtdc_mean + offset) + " V, where the step is " +
                                 std::to_string(shift) + "% away");
    Results results = common(run);
    results.push_back({"settled_v", run.vtdc_mean + offset});
    results.push_back({"offset_mv", offset * 1e3});
    results.push_back({"step_shift_pct", shift});
    return results;
}
