#include "measure.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>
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

struct Trajectory {
    std::vector<double> times, theta;
    double to_ps;
};

// output phase at every reference edge inside the output's run
static Trajectory trajectory(const Table& table, const std::string& ref, const std::string& out, double vdd,
                             double fcw)
{
    check_positive(vdd, "--vdd");
    check_positive(fcw, "--fcw");
    std::vector<double> ref_edges = reference_edges(table, ref, vdd, 2);
    std::vector<double> out_edges = rising_edges(time_column(table), table.column(out), vdd);
    if (out_edges.size() < 2)
        throw std::runtime_error(table.path + ": " + out + " has fewer than two rising edges");

    size_t first = 0, end = ref_edges.size();
    while (first < end && ref_edges[first] < out_edges.front())
        ++first;
    while (end > first && ref_edges[end - 1] >= out_edges.back())
        --end;
    if (end - first < 2)
        throw std::runtime_error(table.path + ": fewer than two reference edges inside the edges of " + out);
    ref_edges.resize(end);

    Trajectory result;
    result.theta = output_phase(table, out, ref_edges, first, vdd, fcw);
    result.times.assign(ref_edges.begin() + first, ref_edges.end());
    result.to_ps = 1e12 * (ref_edges[end - 1] - ref_edges[first]) / (end - 1 - first) / fcw;
    return result;
}

static std::vector<std::pair<double, double>> against(const Trajectory& path, double settled)
{
    std::vector<std::pair<double, double>> series;
    for (size_t k = 0; k < path.times.size(); ++k)
        series.push_back({path.times[k], (path.theta[k] - settled) * path.to_ps});
    return series;
}

std::vector<std::pair<double, double>> phase(const Table& table, const std::string& ref, const std::string& out,
                                             double vdd, double fcw)
{
    Trajectory path = trajectory(table, ref, out, vdd, fcw);
    return against(path, path.theta.back());
}

std::vector<std::pair<double, double>> phase_settled(const Table& table, const std::string& ref,
                                                     const std::string& out, double vdd, double fcw, int cycles)
{
    Trajectory path = trajectory(table, ref, out, vdd, fcw);
    size_t count = cycles;
    if (path.theta.size() < count)
        throw std::runtime_error(table.path + ": " + std::to_string(path.theta.size()) +
                                 " reference edges inside the edges of " + out + ", need " + std::to_string(count));
    double mean = 0;
    for (size_t k = path.theta.size() - count; k < path.theta.size(); ++k)
        mean += path.theta[k] / count;
    return against(path, mean);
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

// drift is the change along the least-squares line through the edge samples, ripple what is left about it
Results spread(const Table& table, const std::string& ref, const std::string& signal, double vdd, int cycles)
{
    check_positive(vdd, "--vdd");
    size_t count = cycles;
    if (count < 2)
        throw std::runtime_error("--cycles must be at least 2");
    std::vector<double> edges = reference_edges(table, ref, vdd, count);
    const std::vector<double>& time = time_column(table);
    const std::vector<double>& values = table.column(signal);

    std::vector<double> samples;
    for (size_t k = edges.size() - count; k < edges.size(); ++k)
        samples.push_back(value_at(time, values, edges[k]));

    double middle = 0.5 * (count - 1), mean = 0;
    for (double value : samples)
        mean += value / count;
    double covariance = 0, variance = 0;
    for (size_t k = 0; k < count; ++k) {
        covariance += (k - middle) * (samples[k] - mean);
        variance += (k - middle) * (k - middle);
    }
    double slope = covariance / variance;

    double low = std::numeric_limits<double>::infinity(), high = -low;
    double residual_low = low, residual_high = -low;
    for (size_t k = 0; k < count; ++k) {
        low = std::min(low, samples[k]);
        high = std::max(high, samples[k]);
        double residual = samples[k] - mean - slope * (k - middle);
        residual_low = std::min(residual_low, residual);
        residual_high = std::max(residual_high, residual);
    }
    return {{"supply_spread_mv", (high - low) * 1e3},
            {"supply_drift_mv", slope * (count - 1) * 1e3},
            {"supply_ripple_mv", (residual_high - residual_low) * 1e3}};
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

// The band step in fine codes between neighbouring bands, over the pairs whose range reaches into low to high.
// The table holds every band from the last one wholly above high (or band 0) to the first one wholly below low
// (or the last band of the bank), each at fine codes 0, 128 and 255.
Results band_step(const Table& table, double low_mhz, double high_mhz, int bank)
{
    check_positive(low_mhz, "--low-mhz");
    if (!(high_mhz > low_mhz))
        throw std::runtime_error("--high-mhz must lie above --low-mhz");
    const std::vector<double>& band = table.column("band");
    const std::vector<double>& fine = table.column("fine");
    const std::vector<double>& mhz = table.column("mhz");
    const std::vector<double>& hz = table.column("hz");

    const double codes[3] = {0, 128, 255};
    std::map<long, std::array<double, 3>> bands;
    for (size_t i = 0; i < table.rows(); ++i) {
        if (band[i] != std::floor(band[i]) || band[i] < 0 || band[i] >= bank)
            throw std::runtime_error(table.path + ": band " + std::to_string(band[i]) + " is not one of the bank's");
        int k = 0;
        while (k < 3 && fine[i] != codes[k])
            ++k;
        if (k == 3)
            throw std::runtime_error(table.path + ": fine code " + std::to_string(fine[i]) + " is not 0, 128 or 255");
        double frequency = mhz[i] + hz[i] * 1e-6;
        check_positive(frequency, table.path + ": frequency");
        auto& entry = bands.try_emplace(static_cast<long>(band[i]), std::array<double, 3>{-1, -1, -1}).first->second;
        if (entry[k] >= 0)
            throw std::runtime_error(table.path + ": band " + std::to_string(static_cast<long>(band[i])) +
                                     " at fine code " + std::to_string(static_cast<int>(codes[k])) + " twice");
        entry[k] = frequency;
    }

    for (const auto& [index, entry] : bands) {
        for (int k = 0; k < 3; ++k)
            if (entry[k] < 0)
                throw std::runtime_error(table.path + ": band " + std::to_string(index) + " lacks fine code " +
                                         std::to_string(static_cast<int>(codes[k])));
        if (!(entry[0] > entry[1] && entry[1] > entry[2]))
            throw std::runtime_error(table.path + ": band " + std::to_string(index) +
                                     " does not fall in frequency with the fine code");
    }
    long first = bands.begin()->first, last = bands.rbegin()->first;
    if (last - first + 1 != static_cast<long>(bands.size()))
        throw std::runtime_error(table.path + ": bands " + std::to_string(first) + " to " + std::to_string(last) +
                                 " are not all there");
    if (first > 0 && !(bands[first][2] > high_mhz))
        throw std::runtime_error(table.path + ": band " + std::to_string(first) + " reaches below " +
                                 std::to_string(high_mhz) + " MHz, so the band above it is needed");
    if (last < bank - 1 && !(bands[last][0] < low_mhz))
        throw std::runtime_error(table.path + ": band " + std::to_string(last) + " reaches above " +
                                 std::to_string(low_mhz) + " MHz, so the band below it is needed");

    double worst = -1, least = std::numeric_limits<double>::infinity();
    long worst_band = -1;
    int pairs = 0;
    for (long b = first; b < last; ++b) {
        const auto& upper = bands[b];
        const auto& lower = bands[b + 1];
        if (upper[0] < low_mhz || lower[2] > high_mhz)
            continue;
        double narrower = std::min(upper[0] - upper[2], lower[0] - lower[2]);
        double step = (upper[1] - lower[1]) / (narrower / 255);
        if (!(step > 0))
            throw std::runtime_error(table.path + ": band " + std::to_string(b + 1) + " is not slower than band " +
                                     std::to_string(b) + " at fine code 128");
        ++pairs;
        if (step > worst) {
            worst = step;
            worst_band = b;
        }
        least = std::min(least, step);
    }
    if (pairs == 0)
        throw std::runtime_error(table.path + ": no pair of bands reaches into " + std::to_string(low_mhz) + " to " +
                                 std::to_string(high_mhz) + " MHz");
    return {{"step_codes", worst},
            {"step_band", static_cast<double>(worst_band)},
            {"least_step_codes", least},
            {"pairs", static_cast<double>(pairs)},
            {"first_band", static_cast<double>(first)},
            {"last_band", static_cast<double>(last)}};
}

// wall minutes of an ngspice run, from the last line that its rusage command printed
Results elapsed(const std::string& path)
{
    const std::string prefix = "Total elapsed time (seconds) =";
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");
    std::string line;
    double seconds = -1;
    while (std::getline(file, line)) {
        if (line.rfind(prefix, 0) != 0)
            continue;
        std::istringstream rest(line.substr(prefix.size()));
        std::string word, extra;
        if (!(rest >> word) || (rest >> extra) || !parse_number(word, seconds) || seconds < 0)
            throw std::runtime_error(path + ": garbled elapsed time: " + line);
    }
    if (seconds < 0)
        throw std::runtime_error(path + ": no elapsed time");
    return {{"bench_minutes", seconds / 60}};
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

// the offset run against its twin with no offset: both hold the same output until the first correction,
// so their difference is the response to the offset alone
Series residual(const Table& offset, const Table& reference, const std::string& ref, const std::string& out, double vdd,
                double fcw, double start_ps, int cycles)
{
    check_positive(vdd, "--vdd");
    check_positive(fcw, "--fcw");
    check_positive(start_ps, "--start-ps");
    size_t count = cycles;
    std::vector<double> edges = reference_edges(offset, ref, vdd, count + 1);
    std::vector<double> twin_edges = reference_edges(reference, ref, vdd, count + 1);
    if (twin_edges.size() != edges.size())
        throw std::runtime_error(offset.path + " and " + reference.path + " hold different numbers of reference edges");
    for (size_t k = 0; k < edges.size(); ++k)
        if (std::fabs(edges[k] - twin_edges[k]) > 1e-12)
            throw std::runtime_error(offset.path + " and " + reference.path + " differ in reference edge " +
                                     std::to_string(k + 1));

    size_t first = edges.size() - 1 - count;
    std::vector<double> theta = output_phase(offset, out, edges, first, vdd, fcw);
    std::vector<double> twin = output_phase(reference, out, twin_edges, first, vdd, fcw);
    double to_ps = 1e12 * (edges.back() - edges[first]) / count / fcw;

    double start_difference = (theta[0] - twin[0]) * to_ps;
    if (std::fabs(start_difference) > 0.02 * start_ps)
        throw std::runtime_error("the two runs are " + std::to_string(start_difference) +
                                 " ps apart at the first tracked edge");

    Series series;
    for (size_t k = 0; k <= count; ++k)
        series.points.push_back({edges[first + k], (theta[k] - twin[k]) * to_ps - start_ps});
    double last = std::max(std::fabs(series.points[count - 1].second), std::fabs(series.points[count].second));
    series.results = {{"residual_pct", last / start_ps * 100}, {"phase_error_ps_last", series.points[count].second}};
    return series;
}

struct Prediction {
    long word = 0;
    bool predicting = false;
};

// the cosimulation's log: reference edge, the logic's phase word for it (cycles modulo 16, 20 fraction bits),
// and whether the logic predicts that edge
static std::map<long, Prediction> read_predictions(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot read");
    std::map<long, Prediction> predictions;
    std::string line;
    long number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream fields(line);
        long edge, word, predicting;
        std::string rest;
        if (!(fields >> edge >> word >> predicting) || (fields >> rest) || edge < 0 || word < 0 ||
            word >= (1L << 24) || (predicting != 0 && predicting != 1) || predictions.count(edge))
            throw std::runtime_error(path + ": line " + std::to_string(number) + " is not an edge, a 24-bit word and 0 or 1");
        predictions[edge] = {word, predicting == 1};
    }
    if (predictions.empty())
        throw std::runtime_error(path + ": no predictions");
    return predictions;
}

// The offset run's start error as the logic sees it: the two runs' predictions apart less their outputs apart,
// at the first tracked edge on which the predictions differ, positive for a late output.
Results first_error(const Table& offset, const Table& reference, const std::string& offset_predictions,
                    const std::string& reference_predictions, const std::string& ref, const std::string& out,
                    double vdd, double fcw, int cycles)
{
    check_positive(vdd, "--vdd");
    check_positive(fcw, "--fcw");
    size_t count = cycles;
    std::vector<double> edges = reference_edges(offset, ref, vdd, count + 1);
    std::vector<double> twin_edges = reference_edges(reference, ref, vdd, count + 1);
    if (twin_edges.size() != edges.size())
        throw std::runtime_error(offset.path + " and " + reference.path + " hold different numbers of reference edges");
    size_t first = edges.size() - 1 - count;
    std::vector<double> theta = output_phase(offset, out, edges, first, vdd, fcw);
    std::vector<double> twin = output_phase(reference, out, twin_edges, first, vdd, fcw);
    double to_ps = 1e12 * (edges.back() - edges[first]) / count / fcw;

    std::map<long, Prediction> own = read_predictions(offset_predictions);
    std::map<long, Prediction> other = read_predictions(reference_predictions);
    for (size_t k = 0; k <= count; ++k)
        if (!own.count(first + k) || !other.count(first + k))
            throw std::runtime_error("no prediction for reference edge " + std::to_string(first + k));
    for (size_t k = 0; k <= count; ++k) {
        auto a = own.find(first + k), b = other.find(first + k);
        long edge = static_cast<long>(first + k);
        if (a->second.word == b->second.word)
            continue;
        if (!a->second.predicting || !b->second.predicting)
            throw std::runtime_error("the logic does not predict reference edge " + std::to_string(edge));
        double apart = (a->second.word - b->second.word) / 1048576.0;
        double error = apart - (theta[k] - twin[k]);
        error -= std::round(error);
        return {{"first_error_ps", error * to_ps}};
    }
    throw std::runtime_error("the two runs' predictions agree over the " + std::to_string(count + 1) +
                             " tracked edges");
}

static int sample_value(const Table& table, const std::vector<std::string>& bits, double t, double vdd)
{
    const std::vector<double>& time = time_column(table);
    int value = 0;
    for (size_t i = 0; i < bits.size(); ++i) {
        double level = value_at(time, table.column(bits[i]), t);
        if (level > 0.3 * vdd && level < 0.7 * vdd)
            throw std::runtime_error(table.path + ": " + bits[i] + " is between levels at " +
                                     std::to_string(t * 1e9) + " ns");
        if (level >= 0.7 * vdd)
            value |= 1 << i;
    }
    return value;
}

// retiming edges that the counter may take for a reference edge: the first clock edge clear of the
// reference edge, and any edge within the aperture
static std::vector<double> retiming_candidates(const std::vector<double>& clock, double t, double aperture)
{
    std::vector<double> candidates;
    for (double edge : clock) {
        if (edge >= t - aperture && edge <= t + aperture)
            candidates.push_back(edge);
        if (edge > t + aperture) {
            candidates.push_back(edge);
            break;
        }
    }
    return candidates;
}

static int edges_between(const std::vector<double>& edges, double from, double to)
{
    return std::lower_bound(edges.begin(), edges.end(), to) - std::lower_bound(edges.begin(), edges.end(), from);
}

Results counts(const Table& table, const std::string& ref, const std::string& tap0, const std::string& tap4,
               const std::vector<std::string>& a_bits, const std::vector<std::string>& b_bits, double vdd, int cycles,
               double aperture_ps, double read_ns)
{
    check_positive(vdd, "--vdd");
    check_positive(read_ns, "--read-ns");
    if (!(aperture_ps >= 0))
        throw std::runtime_error("--aperture-ps must not be negative");
    if (a_bits.size() != b_bits.size() || a_bits.size() > 16)
        throw std::runtime_error("--a and --b must name the same number of bits, at most 16");
    const std::vector<double>& time = time_column(table);
    std::vector<double> t0 = rising_edges(time, table.column(tap0), vdd);
    std::vector<double> t4 = rising_edges(time, table.column(tap4), vdd);
    double aperture = aperture_ps * 1e-12, read = read_ns * 1e-9;
    int modulus = 1 << a_bits.size();

    // reference edges whose sample is complete before the data ends
    std::vector<double> edges = rising_edges(time, table.column(ref), vdd);
    while (!edges.empty() && edges.back() + read > time.back())
        edges.pop_back();
    size_t count = cycles;
    if (edges.size() < count + 1)
        throw std::runtime_error(table.path + ": " + std::to_string(edges.size()) +
                                 " reference edges with a complete sample, need " + std::to_string(count + 1));

    int errors = 0;
    for (size_t k = edges.size() - 1 - count; k + 1 < edges.size(); ++k) {
        bool wrong = false;
        for (int stream = 0; stream < 2; ++stream) {
            const std::vector<double>& clock = stream == 0 ? t0 : t4;
            const std::vector<std::string>& bits = stream == 0 ? a_bits : b_bits;
            std::vector<double> from = retiming_candidates(clock, edges[k], aperture);
            std::vector<double> to = retiming_candidates(clock, edges[k + 1], aperture);
            if (from.empty() || to.empty() || to.back() > edges[k + 1] + read)
                throw std::runtime_error(table.path + ": no retiming edge after the reference edge at " +
                                         std::to_string(edges[k] * 1e9) + " ns");
            int advance = ((sample_value(table, bits, edges[k + 1] + read, vdd) -
                            sample_value(table, bits, edges[k] + read, vdd)) % modulus + modulus) % modulus;
            bool matched = false;
            for (double start : from)
                for (double stop : to)
                    matched = matched || edges_between(t0, start, stop) % modulus == advance;
            wrong = wrong || !matched;
        }
        errors += wrong;
    }
    return {{"count_errors", static_cast<double>(errors)}};
}

// the ring's first rising tap edge after its start, from the sampling reference edge before it
Results ring_start(const Table& table, const std::string& ref, const std::string& tap, double vdd)
{
    check_positive(vdd, "--vdd");
    const std::vector<double>& time = time_column(table);
    std::vector<double> tap_edges = rising_edges(time, table.column(tap), vdd);
    if (tap_edges.empty())
        throw std::runtime_error(table.path + ": " + tap + " never rises");
    std::vector<double> ref_edges = rising_edges(time, table.column(ref), vdd);
    auto after = std::upper_bound(ref_edges.begin(), ref_edges.end(), tap_edges.front());
    if (after == ref_edges.begin())
        throw std::runtime_error(table.path + ": " + tap + " rises before the first edge of " + ref);
    return {{"ring_start_ps", (tap_edges.front() - *(after - 1)) * 1e12}};
}

// the other file's edges are moved by shift_ns before the two are paired, for a series whose time
// axis starts at another instant
Results agreement(const Table& first, const Table& second, double step_ps, int cycles, double from_ns,
                  double shift_ns)
{
    check_positive(step_ps, "--step-ps");
    size_t count = cycles;
    std::vector<const Table*> tables = {&first, &second};
    std::vector<std::vector<std::pair<double, double>>> rows(2);
    for (int i = 0; i < 2; ++i) {
        const std::vector<double>& time = tables[i]->column("time_ns");
        const std::vector<double>& value = tables[i]->column("phase_ps");
        double shift = i == 1 ? shift_ns : 0;
        for (size_t k = 0; k < time.size() && rows[i].size() < count; ++k)
            if (time[k] + shift >= from_ns)
                rows[i].push_back({time[k] + shift, value[k]});
        if (rows[i].size() < count)
            throw std::runtime_error(tables[i]->path + ": " + std::to_string(rows[i].size()) +
                                     " reference edges from " + std::to_string(from_ns) + " ns, need " +
                                     std::to_string(count));
    }

    double sum = 0;
    for (size_t k = 0; k < count; ++k) {
        if (std::fabs(rows[0][k].first - rows[1][k].first) > 1)
            throw std::runtime_error("edge " + std::to_string(k + 1) + " lies at " +
                                     std::to_string(rows[0][k].first) + " ns in " + first.path + " and at " +
                                     std::to_string(rows[1][k].first) + " ns in " + second.path);
        double difference = rows[0][k].second - rows[1][k].second;
        sum += difference * difference;
    }
    return {{"agreement_pct", std::sqrt(sum / count) / step_ps * 100}};
}

struct Crossing {
    double time;
    bool rising;
};

// crossings of a signal through a level, each counted once the signal has swung 30% of the half swing
// past the level on the other side
static std::vector<Crossing> level_crossings(const Table& table, const std::string& signal, const KickLevel& level)
{
    const std::vector<double>& time = time_column(table);
    const std::vector<double>& value = table.column(signal);
    const std::vector<double>* high = level.high.empty() ? nullptr : &table.column(level.high);
    const std::vector<double>* low = level.low.empty() ? nullptr : &table.column(level.low);

    std::vector<Crossing> found;
    int side = 0;
    double previous = 0;
    for (size_t i = 0; i < time.size(); ++i) {
        double middle = high ? 0.5 * ((*high)[i] + (*low)[i]) : level.value;
        double half_swing = high ? 0.5 * ((*high)[i] - (*low)[i]) : level.value;
        if (!(half_swing > 0))
            throw std::runtime_error(table.path + ": no swing around the level at row " + std::to_string(i + 2));
        double difference = value[i] - middle;
        if (i > 0 && side < 0 && previous < 0 && difference >= 0) {
            found.push_back({crossing(time[i - 1], time[i], previous, difference, 0), true});
            side = 0;
        }
        if (i > 0 && side > 0 && previous > 0 && difference <= 0) {
            found.push_back({crossing(time[i - 1], time[i], previous, difference, 0), false});
            side = 0;
        }
        if (difference < -0.3 * half_swing)
            side = -1;
        if (difference > 0.3 * half_swing)
            side = 1;
        previous = difference;
    }
    return found;
}

// Both runs are the same until the event, so their crossings pair by count. Every crossing of the first
// run from from_ns to to_ns is compared with its partner, and the second run must hold a crossing past to_ns.
Results kick(const Table& event, const Table& skipped, const std::string& signal, const KickLevel& level,
             double from_ns, double to_ns, const std::string& name)
{
    if (level.high.empty() != level.low.empty())
        throw std::runtime_error("--high and --low go together");
    if (level.high.empty())
        check_positive(level.value, "--level");
    if (!(to_ns > from_ns))
        throw std::runtime_error("--to-ns must lie after --from-ns");
    double from = from_ns * 1e-9, to = to_ns * 1e-9;

    std::vector<Crossing> first = level_crossings(event, signal, level);
    std::vector<Crossing> second = level_crossings(skipped, signal, level);
    for (const auto* run : {&first, &second})
        if (run->empty() || run->back().time <= to)
            throw std::runtime_error((run == &first ? event.path : skipped.path) + ": " + signal +
                                     " has no crossing after " + std::to_string(to_ns) + " ns");

    double worst = 0, worst_time = 0;
    int compared = 0;
    for (size_t k = 0; k < first.size() && first[k].time <= to; ++k) {
        if (first[k].time < from)
            continue;
        if (k + 1 >= second.size() || first[k].rising != second[k].rising)
            throw std::runtime_error("crossing " + std::to_string(k + 1) + " of " + signal + " at " +
                                     std::to_string(first[k].time * 1e9) + " ns has no partner in " + skipped.path);
        double difference = first[k].time - second[k].time;
        double spacing = std::min(first[k + 1].time - first[k].time, second[k + 1].time - second[k].time);
        if (std::fabs(difference) > 0.25 * spacing)
            throw std::runtime_error("crossing " + std::to_string(k + 1) + " of " + signal + " lies " +
                                     std::to_string(difference * 1e12) + " ps from its partner, more than a "
                                     "quarter of the spacing to the next");
        if (std::fabs(difference) > std::fabs(worst)) {
            worst = difference;
            worst_time = first[k].time;
        }
        ++compared;
    }
    if (compared < 2)
        throw std::runtime_error(event.path + ": " + std::to_string(compared) + " crossings of " + signal +
                                 " from " + std::to_string(from_ns) + " to " + std::to_string(to_ns) + " ns");
    return {{name + "_ps", std::fabs(worst) * 1e12},
            {name + "_signed_ps", worst * 1e12},
            {name + "_at_ns", worst_time * 1e9},
            {name + "_crossings", static_cast<double>(compared)}};
}
