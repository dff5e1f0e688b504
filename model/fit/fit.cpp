#include "fit.hpp"
#include "lines.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iterator>
#include <map>
#include <stdexcept>

static const double pi = std::acos(-1.0);

static std::vector<double> numbers(const std::vector<std::string>& fields, size_t first, const std::string& where)
{
    std::vector<double> values;
    for (size_t i = first; i < fields.size(); ++i) {
        double value;
        if (!parse_number(fields[i], value))
            throw std::runtime_error(where + ": not a number: " + fields[i]);
        values.push_back(value);
    }
    return values;
}

// lines: ring PERIOD RISE CHARGE, baseline SHIFT, kick TIME EDGE_REFERENCE EDGE_KICKED, where RISE is
// a rise of the kicked node and the two edges of a kick are timed from the same origin in both runs
KickRun read_kicks(const std::string& path)
{
    KickRun run{0, 0, 0, 0, {}};
    bool have_ring = false, have_baseline = false;
    read_lines(path, [&](const std::vector<std::string>& fields, const std::string& where) {
        std::vector<double> values = numbers(fields, 1, where);
        if (fields[0] == "ring" && values.size() == 3) {
            run.period = values[0];
            run.rise = values[1];
            run.charge = values[2];
            have_ring = true;
        } else if (fields[0] == "baseline" && values.size() == 1) {
            run.baseline = values[0];
            have_baseline = true;
        } else if (fields[0] == "kick" && values.size() == 3) {
            run.kicks.push_back({values[0], values[1], values[2]});
        } else {
            throw std::runtime_error(where + ": unknown line");
        }
    });
    if (!have_ring || !have_baseline)
        throw std::runtime_error(path + ": ring or baseline line missing");
    if (!(run.period > 0) || run.charge == 0)
        throw std::runtime_error(path + ": period and charge must be set");
    if (run.kicks.size() < 8)
        throw std::runtime_error(path + ": fewer than 8 kicks");
    return run;
}

// ngspice output: "point TIME", then "onoise_total.DEVICE = V" and "onoise_total.DEVICE.1overf = V"
// for each device, where V is the rms noise over the band. Other lines are ignored.
std::vector<NoisePoint> read_noise(const std::string& path)
{
    static const std::vector<std::string> sources = {".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb",
                                                     ".rbpd", ".rbps", ".rbsb", ".rd", ".rg", ".rs"};
    std::vector<NoisePoint> points;
    std::vector<std::map<std::string, std::pair<double, double>>> found;
    read_lines(path, [&](const std::vector<std::string>& fields, const std::string& where) {
        if (fields.size() == 2 && fields[0] == "point") {
            double time;
            if (!parse_number(fields[1], time))
                throw std::runtime_error(where + ": not a number: " + fields[1]);
            points.push_back({time, {}});
            found.emplace_back();
            return;
        }
        const std::string prefix = "onoise_total.";
        if (fields.size() != 3 || fields[1] != "=" || fields[0].rfind(prefix, 0) != 0)
            return;
        if (points.empty())
            throw std::runtime_error(where + ": noise before the first point");
        double value;
        if (!parse_number(fields[2], value) || value < 0)
            throw std::runtime_error(where + ": bad value " + fields[2]);
        std::string name = fields[0].substr(prefix.size());
        auto ends = [&](const std::string& suffix) {
            return name.size() > suffix.size() && name.compare(name.size() - suffix.size(), suffix.size(), suffix) == 0;
        };
        if (ends(".1overf")) {
            found.back()[name.substr(0, name.size() - 7)].second = value;
            return;
        }
        if (std::any_of(sources.begin(), sources.end(), ends))
            return;
        found.back()[name].first = value;
    });
    if (points.size() < 8)
        throw std::runtime_error(path + ": fewer than 8 noise points");
    for (size_t i = 0; i < points.size(); ++i) {
        if (found[i].empty())
            throw std::runtime_error(path + ": no device noise at point " + std::to_string(i));
        for (const auto& [device, values] : found[i]) {
            if (values.second > values.first * (1 + 1e-6))
                throw std::runtime_error(path + ": flicker above total for " + device);
            points[i].devices.push_back({device, values.first, values.second});
        }
    }
    return points;
}

// each kick's phase in the kicked node's cycle, and the phase step per coulomb it caused.
// an edge that comes later is a phase delay, so a positive time shift is a negative phase.
std::vector<Sensitivity> impulse_sensitivity(const KickRun& run)
{
    std::vector<Sensitivity> result;
    // an edge that the kick moves across the search start is found a period away, so each
    // step is taken modulo one period
    double last = run.baseline;
    for (const Kick& kick : run.kicks) {
        double step = kick.edge_kicked - kick.edge_reference - last;
        step -= run.period * std::round(step / run.period);
        if (std::fabs(step) > 0.25 * run.period)
            throw std::runtime_error("a kick moved the ring by more than a quarter period");
        double phase = std::fmod((kick.time - run.rise) / run.period, 1.0);
        if (phase < 0)
            phase += 1;
        result.push_back({phase, -2 * pi * step / run.period / run.charge});
        last = kick.edge_kicked - kick.edge_reference;
    }
    return result;
}

// weights of samples on the circle, half the distance to each neighbour
static std::vector<double> circle_weights(const std::vector<double>& phases)
{
    size_t count = phases.size();
    std::vector<size_t> order(count);
    for (size_t i = 0; i < count; ++i)
        order[i] = i;
    std::sort(order.begin(), order.end(), [&](size_t a, size_t b) { return phases[a] < phases[b]; });
    std::vector<double> weights(count);
    for (size_t k = 0; k < count; ++k) {
        double before = phases[order[(k + count - 1) % count]] - (k == 0 ? 1.0 : 0.0);
        double after = phases[order[(k + 1) % count]] + (k + 1 == count ? 1.0 : 0.0);
        weights[order[k]] = (after - before) / 2;
    }
    for (double weight : weights)
        if (weight > 0.25)
            throw std::runtime_error("the kicks sample the cycle too sparsely");
    return weights;
}

Figures ring_noise(const KickRun& run, const std::vector<NoisePoint>& points, double band_low, double band_high,
                   int nodes, double offset)
{
    if (!(band_low > 0) || !(band_high > band_low))
        throw std::runtime_error("bad noise band");
    std::vector<Sensitivity> isf = impulse_sensitivity(run);
    if (points.size() != isf.size())
        throw std::runtime_error("noise points and kicks differ in number");
    for (size_t i = 0; i < points.size(); ++i)
        if (std::fabs(points[i].time - run.kicks[i].time) > 1e-3 * run.period)
            throw std::runtime_error("noise point " + std::to_string(i) + " is not at its kick");

    std::vector<double> phases;
    for (const Sensitivity& sample : isf)
        phases.push_back(sample.phase);
    std::vector<double> weights = circle_weights(phases);

    // white part: cycle mean of isf squared times the white density. flicker part: each
    // device's noise is taken as one slow source scaled by its bias, so it enters through the
    // cycle mean of isf times its amplitude, and devices add in power.
    double white = 0, isf_rms = 0, isf_mean = 0;
    std::map<std::string, double> flicker_gain;
    for (size_t i = 0; i < points.size(); ++i) {
        double gamma = isf[i].radians_per_coulomb;
        isf_rms += weights[i] * gamma * gamma;
        isf_mean += weights[i] * gamma;
        for (const DeviceNoise& device : points[i].devices) {
            double flicker_power = device.flicker_rms * device.flicker_rms;
            double white_density = (device.total_rms * device.total_rms - flicker_power) / (band_high - band_low);
            double flicker_coefficient = flicker_power / std::log(band_high / band_low);
            white += weights[i] * gamma * gamma * std::max(white_density, 0.0);
            flicker_gain[device.device] += weights[i] * gamma * std::sqrt(flicker_coefficient);
        }
    }
    double flicker = 0;
    for (const auto& [device, gain] : flicker_gain)
        flicker += gain * gain;
    if (!(white > 0))
        throw std::runtime_error("no white noise reached the ring");

    double omega = 2 * pi * offset;
    double white_level = nodes * white / (2 * omega * omega);
    Figures figures;
    figures.push_back({"ring_white_dbc", 10 * std::log10(white_level)});
    figures.push_back({"ring_flicker_corner_hz", flicker / white});
    figures.push_back({"isf_rms_rad_per_fc", std::sqrt(isf_rms) * 1e-15});
    figures.push_back({"isf_mean_rad_per_fc", isf_mean * 1e-15});
    return figures;
}

// wrdata table with a header line: time, vtdc, load current
ConverterRecord read_converter(const std::string& path)
{
    ConverterRecord record;
    bool header = false;
    read_lines(path, [&](const std::vector<std::string>& fields, const std::string& where) {
        if (!header) {
            if (fields.size() != 3)
                throw std::runtime_error(where + ": expected three columns");
            header = true;
            return;
        }
        std::vector<double> values = numbers(fields, 0, where);
        if (values.size() != 3)
            throw std::runtime_error(where + ": expected three columns");
        if (!record.time.empty() && values[0] <= record.time.back())
            throw std::runtime_error(where + ": time does not increase");
        record.time.push_back(values[0]);
        record.vtdc.push_back(values[1]);
        record.load.push_back(values[2]);
    });
    if (record.time.size() < 10)
        throw std::runtime_error(path + ": too few rows");
    return record;
}

static double at(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    if (t < time.front() || t > time.back())
        throw std::runtime_error("time outside the record");
    size_t k = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    if (k == time.size())
        return value.back();
    double share = (t - time[k - 1]) / (time[k] - time[k - 1]);
    return value[k - 1] + share * (value[k] - value[k - 1]);
}

// Charge balance over a window that opens and closes between events: what the events put in
// equals C times the rise plus what the bleed and the load took out. Each event brings
// C S (vdd - v), with v taken as the window's mean, which is exact to first order in S.
Figures event_share(const ConverterRecord& record, double vdd, double capacitance, double conductance, double from,
                    double to, int events)
{
    if (!(to > from) || events < 1 || !(capacitance > 0) || conductance < 0)
        throw std::runtime_error("bad window, events, capacitance or conductance");
    double v_from = at(record.time, record.vtdc, from);
    double v_to = at(record.time, record.vtdc, to);
    double drain = 0, area = 0, load = 0;
    const auto& t = record.time;
    for (size_t k = 1; k < t.size(); ++k) {
        double a = std::max(t[k - 1], from), b = std::min(t[k], to);
        if (b <= a)
            continue;
        double va = at(t, record.vtdc, a), vb = at(t, record.vtdc, b);
        double ia = at(t, record.load, a), ib = at(t, record.load, b);
        area += (va + vb) / 2 * (b - a);
        load += (ia + ib) / 2 * (b - a);
        drain += conductance * (va + vb) / 2 * (b - a);
    }
    double mean = area / (to - from);
    if (!(mean < vdd))
        throw std::runtime_error("vtdc at or above vdd");
    drain += load;
    double share = (capacitance * (v_to - v_from) + drain) / (capacitance * events * (vdd - mean));
    if (!(share > 0) || share >= 1)
        throw std::runtime_error("event share out of range");
    return {{"conv_event_share", share}, {"vtdc_mean_v", mean}, {"load_ms", load / area * 1e3}};
}

// periods at a step either side: fractional frequency change per unit of the step
Figures sensitivity(double nominal, double high, double low, double step)
{
    if (!(nominal > 0) || !(high > 0) || !(low > 0) || !(step > 0))
        throw std::runtime_error("periods and step must be positive");
    double slope = (nominal / high - nominal / low) / (2 * step) * 1e6;
    double curvature = std::fabs(nominal / high + nominal / low - 2) * 1e6;
    if (curvature > 0.5 * std::fabs(slope * step) + 100)
        throw std::runtime_error("frequency is not near linear over the step");
    return {{"ppm_per_unit", slope}};
}

// lines: settle NUM SIDE MEAN_V DRIFT_V_PER_S [LOAD_A], two sides a density of NUM/16. The
// settled vtdc is where the drift through the two runs crosses zero, and it may lie at most
// reach outside them.
std::vector<std::pair<double, double>> settled(const std::string& path, double reach)
{
    std::map<int, std::map<int, std::pair<double, double>>> runs;
    read_lines(path, [&](const std::vector<std::string>& fields, const std::string& where) {
        if (fields[0] != "settle")
            return;
        std::vector<double> values = numbers(fields, 1, where);
        if (values.size() < 4 || (values[1] != -1 && values[1] != 1) || values[0] < 1 || values[0] > 16)
            throw std::runtime_error(where + ": expected settle NUM SIDE MEAN DRIFT");
        runs[static_cast<int>(values[0])][static_cast<int>(values[1])] = {values[2], values[3]};
    });
    if (runs.empty())
        throw std::runtime_error(path + ": no settle lines");
    std::vector<std::pair<double, double>> result;
    for (const auto& [num, sides] : runs) {
        if (sides.size() != 2)
            throw std::runtime_error(path + ": density " + std::to_string(num) + "/16 needs both sides");
        auto [v_low, d_low] = sides.at(-1);
        auto [v_high, d_high] = sides.at(1);
        if (d_low == d_high || v_low == v_high)
            throw std::runtime_error(path + ": the two runs at " + std::to_string(num) + "/16 do not differ");
        double v = v_low - d_low * (v_high - v_low) / (d_high - d_low);
        double lower = std::min(v_low, v_high) - reach, upper = std::max(v_low, v_high) + reach;
        if (v < lower || v > upper)
            throw std::runtime_error(path + ": vtdc at " + std::to_string(num) + "/16 settles outside its runs");
        result.push_back({num / 16.0, v});
    }
    return result;
}

// lines: period BAND FINE PS. Bands left out get fine 0 and 255 by linear interpolation in
// band between the nearest measured bands on either side, which must both hold those codes.
std::vector<PeriodRow> period_table(const std::string& path)
{
    std::map<int, std::map<int, double>> measured;
    read_lines(path, [&](const std::vector<std::string>& fields, const std::string& where) {
        if (fields[0] != "period")
            throw std::runtime_error(where + ": unknown line");
        std::vector<double> values = numbers(fields, 1, where);
        if (values.size() != 3 || values[0] != std::floor(values[0]) || values[0] < 0 || values[0] > 63 ||
            values[1] != std::floor(values[1]) || values[1] < 0 || values[1] > 255 || !(values[2] > 0))
            throw std::runtime_error(where + ": expected period BAND FINE PS");
        if (!measured[static_cast<int>(values[0])].emplace(static_cast<int>(values[1]), values[2]).second)
            throw std::runtime_error(where + ": code given twice");
    });
    auto complete = [&](int band) {
        auto found = measured.find(band);
        return found != measured.end() && found->second.count(0) && found->second.count(255);
    };
    if (!complete(0) || !complete(63))
        throw std::runtime_error(path + ": bands 0 and 63 need fine 0 and 255");

    std::vector<PeriodRow> rows;
    for (int band = 0; band < 64; ++band) {
        if (measured.count(band)) {
            if (measured[band].size() < 2)
                throw std::runtime_error(path + ": band " + std::to_string(band) + " has one fine code");
            for (const auto& [fine, period] : measured[band])
                rows.push_back({band, fine, period, true});
            continue;
        }
        int below = band, above = band;
        while (!complete(below))
            --below;
        while (!complete(above))
            ++above;
        double share = double(band - below) / (above - below);
        for (int fine : {0, 255}) {
            double period = measured[below][fine] + share * (measured[above][fine] - measured[below][fine]);
            rows.push_back({band, fine, period, false});
        }
    }
    return rows;
}

// lines: window OFFSET_PS TIME_PS CODE, one for each sample of the window scan, OFFSET being the reference
// source's edge after the tap's and TIME the same edges timed at the pins
std::vector<std::pair<double, int>> window_table(const std::string& path, double resolution)
{
    struct Sample {
        double offset, time;
        int code;
    };
    std::vector<Sample> samples;
    read_lines(path, [&](const std::vector<std::string>& fields, const std::string& where) {
        if (fields[0] != "window")
            throw std::runtime_error(where + ": unknown line");
        std::vector<double> values = numbers(fields, 1, where);
        if (values.size() != 3 || values[2] != std::floor(values[2]) || values[2] < 0 || values[2] > 8)
            throw std::runtime_error(where + ": expected window OFFSET_PS TIME_PS CODE");
        samples.push_back({values[0], values[1], static_cast<int>(values[2])});
    });
    if (samples.size() < 2)
        throw std::runtime_error(path + ": fewer than two samples");
    std::sort(samples.begin(), samples.end(), [](const Sample& x, const Sample& y) { return x.offset < y.offset; });
    if (samples.front().code != 0)
        throw std::runtime_error(path + ": the earliest sample reads " + std::to_string(samples.front().code) +
                                 ", not 0");

    // the pins' delay taken as one mean, so that rows keep the exact spacing of the offsets
    double delay = 0;
    for (const Sample& sample : samples)
        delay += sample.time - sample.offset;
    delay /= samples.size();

    // A threshold lies between the first sample that reaches its count and the last one before it that does
    // not. Later samples below the count are the next edge entering and are left out.
    std::vector<std::pair<double, int>> rows = {{samples.front().offset + delay, 0}};
    for (int count = 1; count <= 8; ++count) {
        auto reached = std::find_if(samples.begin(), samples.end(), [&](const Sample& s) { return s.code >= count; });
        if (reached == samples.end())
            break;
        auto short_of = std::find_if(std::make_reverse_iterator(reached), samples.rend(),
                                     [&](const Sample& s) { return s.code < count; });
        // ngspice prints six digits, so an offset near 1000 ps comes rounded to 0.01 ps
        if (reached->offset - short_of->offset > resolution * 1.01) {
            char message[160];
            std::snprintf(message, sizeof message, ": count %d lies between %g and %g ps, wider than %g ps", count,
                          short_of->offset, reached->offset, resolution);
            throw std::runtime_error(path + message);
        }
        // a sample that passes two counts at once gives one row, at the higher count
        double time = (reached->offset + short_of->offset) / 2 + delay;
        if (rows.size() > 1 && rows.back().first == time)
            rows.back().second = count;
        else
            rows.push_back({time, count});
    }
    if (rows.size() < 2)
        throw std::runtime_error(path + ": no sample reaches count 1");
    if (rows.back().second < 7)
        throw std::runtime_error(path + ": the scan reaches count " + std::to_string(rows.back().second) +
                                 " only, short of 7");
    return rows;
}
