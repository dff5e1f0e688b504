#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <stdexcept>

static double crossing(double t0, double t1, double v0, double v1, double level)
{
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0);
}

static const std::vector<double>& time_column(const Table& table)
{
    const std::vector<double>& time = table.column("time");
    for (size_t i = 1; i < time.size(); ++i)
        if (time[i] < time[i - 1])
            throw std::runtime_error(table.path + ": time goes backwards at row " + std::to_string(i + 1));
    return time;
}

std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& signal, double vdd)
{
    std::vector<double> edges;
    double half = 0.5 * vdd;
    bool armed = false;
    for (size_t i = 0; i < signal.size(); ++i) {
        if (signal[i] < 0.3 * vdd)
            armed = true;
        if (armed && i > 0 && signal[i - 1] < half && signal[i] >= half) {
            edges.push_back(crossing(time[i - 1], time[i], signal[i - 1], signal[i], half));
            armed = false;
        }
    }
    return edges;
}

double value_at(const std::vector<double>& time, const std::vector<double>& signal, double t)
{
    size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    if (i == 0)
        return signal.front();
    if (i == time.size())
        return signal.back();
    return signal[i - 1] + (t - time[i - 1]) * (signal[i] - signal[i - 1]) / (time[i] - time[i - 1]);
}

double integral(const std::vector<double>& time, const std::vector<double>& signal, double from, double to)
{
    double sum = 0;
    for (size_t i = 1; i < time.size(); ++i) {
        double low = std::max(time[i - 1], from);
        double high = std::min(time[i], to);
        if (high > low)
            sum += 0.5 * (high - low) * (value_at(time, signal, low) + value_at(time, signal, high));
    }
    return sum;
}

static std::vector<double> reference_edges(const Table& table, const std::string& ref, double vdd, size_t needed)
{
    std::vector<double> edges = rising_edges(time_column(table), table.column(ref), vdd);
    if (edges.size() < needed)
        throw std::runtime_error(table.path + ": " + std::to_string(edges.size()) + " rising edges on " + ref +
                                 ", need " + std::to_string(needed));
    return edges;
}

static void check_positive(double value, const std::string& name)
{
    if (!(value > 0))
        throw std::runtime_error(name + " must be positive");
}

static std::vector<double> output_phase(const Table& table, const std::string& out, const std::vector<double>& ref_edges,
                                        size_t first, double vdd, double fcw)
{
    std::vector<double> out_edges = rising_edges(time_column(table), table.column(out), vdd);
    std::vector<double> theta;
    for (size_t k = first; k < ref_edges.size(); ++k) {
        double t = ref_edges[k];
        if (out_edges.size() < 2 || t < out_edges.front() || t >= out_edges.back())
            throw std::runtime_error(table.path + ": reference edge at " + std::to_string(t * 1e9) +
                                     " ns lies outside the edges of " + out);
        size_t j = std::upper_bound(out_edges.begin(), out_edges.end(), t) - out_edges.begin() - 1;
        double phase = j + (t - out_edges[j]) / (out_edges[j + 1] - out_edges[j]);
        theta.push_back(phase - fcw * k);
    }
    return theta;
}

Results wander(const Table& table, const std::string& ref, const std::string& out, double vdd, double fcw, int cycles)
{
    check_positive(vdd, "--vdd");
    check_positive(fcw, "--fcw");
    size_t count = cycles;
    std::vector<double> ref_edges = reference_edges(table, ref, vdd, count + 1);
    size_t last = ref_edges.size() - 1;
    std::vector<double> theta = output_phase(table, out, ref_edges, last + 1 - count, vdd, fcw);

    double fref = count / (ref_edges[last] - ref_edges[last - count]);
    double to_ps = 1e12 / (fcw * fref);
    auto range = std::minmax_element(theta.begin(), theta.end());
    double mean = 0;
    for (double value : theta)
        mean += value / theta.size();
    return {{"wander_ps", (*range.second - *range.first) * to_ps},
            {"phase_error_ps_last", (theta.back() - mean) * to_ps}};
}

std::vector<std::pair<double, double>> phase(const Table& table, const std::string& ref, const std::string& out,
                                             double vdd, double fcw)
{
    check_positive(vdd, "--vdd");
    check_positive(fcw, "--fcw");
    std::vector<double> ref_edges = reference_edges(table, ref, vdd, 2);
    std::vector<double> out_edges = rising_edges(time_column(table), table.column(out), vdd);
    if (out_edges.size() < 2)
        throw std::runtime_error(table.path + ": " + out + " has fewer than two rising edges");

    // reference edges inside the output's run, phase against the last one
    size_t first = 0, end = ref_edges.size();
    while (first < end && ref_edges[first] < out_edges.front())
        ++first;
    while (end > first && ref_edges[end - 1] >= out_edges.back())
        --end;
    if (end - first < 2)
        throw std::runtime_error(table.path + ": fewer than two reference edges inside the edges of " + out);
    ref_edges.resize(end);
    std::vector<double> theta = output_phase(table, out, ref_edges, first, vdd, fcw);

    double to_ps = 1e12 * (ref_edges[end - 1] - ref_edges[first]) / (end - 1 - first) / fcw;
    std::vector<std::pair<double, double>> series;
    for (size_t k = first; k < end; ++k)
        series.push_back({ref_edges[k], (theta[k - first] - theta.back()) * to_ps});
    return series;
}

Results power(const Table& table, const std::string& ref, const std::vector<std::string>& currents, double vdd,
              int cycles)
{
    check_positive(vdd, "--vdd");
    size_t count = cycles;
    std::vector<double> edges = reference_edges(table, ref, vdd, count + 1);
    double from = edges[edges.size() - 1 - count];
    double to = edges.back();

    // supplied power, source currents are negative when delivering
    const std::vector<double>& time = time_column(table);
    std::vector<double> supplied(time.size(), 0.0);
    for (const std::string& name : currents) {
        const std::vector<double>& current = table.column(name);
        for (size_t i = 0; i < time.size(); ++i)
            supplied[i] -= current[i] * vdd;
    }
    return {{"power_mw", integral(time, supplied, from, to) / (to - from) * 1e3}};
}

Results spread(const Table& table, const std::string& ref, const std::string& signal, double vdd, int cycles)
{
    check_positive(vdd, "--vdd");
    size_t count = cycles;
    std::vector<double> edges = reference_edges(table, ref, vdd, count);
    const std::vector<double>& time = time_column(table);
    const std::vector<double>& values = table.column(signal);

    double low = std::numeric_limits<double>::infinity();
    double high = -low;
    for (size_t k = edges.size() - count; k < edges.size(); ++k) {
        double value = value_at(time, values, edges[k]);
        low = std::min(low, value);
        high = std::max(high, value);
    }
    return {{"supply_spread_mv", (high - low) * 1e3}};
}

Results startup(const Table& table, const std::string& signal, const std::string& supply, double vdd, int cycles)
{
    check_positive(vdd, "--vdd");
    const std::vector<double>& time = time_column(table);
    const std::vector<double>& values = table.column(signal);
    const std::vector<double>& rail = table.column(supply);

    // supply settled
    double settled = 0.999 * vdd;
    size_t first = 0;
    while (first < rail.size() && rail[first] < settled)
        ++first;
    if (first == rail.size())
        throw std::runtime_error(table.path + ": " + supply + " never reaches 0.999 of vdd");
    double t0 = first == 0 ? time[0] : crossing(time[first - 1], time[first], rail[first - 1], rail[first], settled);

    // full-swing cycles
    double high = 0.9 * vdd;
    bool was_low = false;
    int seen = 0;
    for (size_t i = first; i < values.size(); ++i) {
        if (values[i] < 0.1 * vdd)
            was_low = true;
        if (was_low && i > first && values[i - 1] < high && values[i] >= high) {
            was_low = false;
            if (++seen == cycles) {
                double t = crossing(time[i - 1], time[i], values[i - 1], values[i], high);
                return {{"startup_ns", (t - t0) * 1e9}};
            }
        }
    }
    throw std::runtime_error(table.path + ": " + std::to_string(seen) + " full-swing cycles seen on " + signal +
                             " after the supply settled, need " + std::to_string(cycles));
}

struct Band {
    double fine_low, freq_at_low, fine_high, freq_at_high;
};

Results tuning(const Table& table)
{
    const std::vector<double>& band = table.column("band");
    const std::vector<double>& fine = table.column("fine");
    const std::vector<double>& freq = table.column("freq_mhz");

    std::map<long, Band> bands;
    for (size_t i = 0; i < table.rows(); ++i) {
        if (band[i] != std::floor(band[i]))
            throw std::runtime_error(table.path + ": band " + std::to_string(band[i]) + " is not an integer");
        long index = static_cast<long>(band[i]);
        auto found = bands.find(index);
        if (found == bands.end()) {
            bands[index] = {fine[i], freq[i], fine[i], freq[i]};
            continue;
        }
        Band& entry = found->second;
        if (fine[i] < entry.fine_low) {
            entry.fine_low = fine[i];
            entry.freq_at_low = freq[i];
        }
        if (fine[i] > entry.fine_high) {
            entry.fine_high = fine[i];
            entry.freq_at_high = freq[i];
        }
    }

    if (bands.size() < 2)
        throw std::runtime_error(table.path + ": " + std::to_string(bands.size()) + " band, need at least two");
    double fmin = std::numeric_limits<double>::infinity();
    double fmax = -fmin;
    for (const auto& [index, entry] : bands) {
        if (entry.fine_low == entry.fine_high)
            throw std::runtime_error(table.path + ": band " + std::to_string(index) + " has one fine value");
        if (!(entry.freq_at_low > entry.freq_at_high))
            throw std::runtime_error(table.path + ": band " + std::to_string(index) +
                                     " does not fall in frequency with the fine code");
        fmin = std::min(fmin, entry.freq_at_high);
        fmax = std::max(fmax, entry.freq_at_low);
    }

    // overlap of neighbouring bands, negative for a gap
    double least = std::numeric_limits<double>::infinity();
    for (auto a = bands.begin(), b = std::next(a); b != bands.end(); ++a, ++b) {
        if (b->first != a->first + 1)
            continue;
        const Band& upper = a->second;
        const Band& lower = b->second;
        double overlap = std::min(upper.freq_at_low, lower.freq_at_low) -
                         std::max(upper.freq_at_high, lower.freq_at_high);
        double narrower = std::min(upper.freq_at_low - upper.freq_at_high, lower.freq_at_low - lower.freq_at_high);
        least = std::min(least, overlap / narrower * 100);
    }
    if (std::isinf(least))
        throw std::runtime_error(table.path + ": no two bands with consecutive indices");
    return {{"fmin_mhz", fmin}, {"fmax_mhz", fmax}, {"overlap_pct", least}};
}

Results tdc_step(const Table& table, double target_ps)
{
    check_positive(target_ps, "--target-ps");
    const std::vector<double>& density = table.column("density");
    const std::vector<double>& step = table.column("step_ps");

    size_t best = 0;
    double best_error = std::numeric_limits<double>::infinity();
    for (size_t i = 0; i < table.rows(); ++i) {
        double error = std::fabs(step[i] - target_ps) / target_ps * 100;
        if (error < best_error) {
            best = i;
            best_error = error;
        }
    }
    return {{"step_error_pct", best_error}, {"best_density", density[best]}};
}
