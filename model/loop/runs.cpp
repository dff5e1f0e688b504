#include "runs.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iostream>
#include <memory>
#include <sstream>
#include <stdexcept>

static const double pi = std::acos(-1.0);
static const double reference_ps = reference_period_s * 1e12;
static const double reference_hz = 1 / reference_period_s;
static const int full_control = reg::enable | reg::calibration | reg::selection_dither | reg::substep_dither;

double quantised_fcw(double fcw)
{
    return std::round(fcw * 1048576) / 1048576;
}

// The weight's LMS settles on the slope of the dither delay against d - 3/2, so the preset is the least-squares
// slope of the measured shares, in 1/4096 of a period (a step is 256) with eight fraction bits.
int preset_weight(const Parameters& p)
{
    return preset_weight(p, p.temp);
}

int preset_weight(const Parameters& p, double temp)
{
    double slope = 0;
    for (int code = 0; code < 4; ++code)
        slope += (code - 1.5) * dither_share(p, code, temp) / 5;
    double weight = std::round(slope * 256 * 256);
    if (weight < reg::weight_min || weight > reg::weight_max)
        std::cerr << "model: dither weight " << weight / 256 << " from the TDC shares lies outside "
                  << reg::weight_min / 256 << " to " << reg::weight_max / 256 << ", the register takes the nearer limit\n";
    return static_cast<int>(std::clamp(weight, double(reg::weight_min), double(reg::weight_max)));
}

// the same choice as the loop bench makes from the ring runs: nearest band at fine 128, then fine from 64 and 192
Presets find_presets(const Parameters& p, double fcw, const Conditions& at, double period_scale)
{
    double target = reference_ps / fcw;
    Presets presets;
    double nearest = 1e300;
    for (int band = 0; band < 64; ++band) {
        double distance = std::abs(dco_period_ps(p, band, 128, at, period_scale) - target);
        if (distance < nearest) {
            nearest = distance;
            presets.band = band;
        }
    }
    double f64 = 1e6 / dco_period_ps(p, presets.band, 64, at, period_scale);
    double f192 = 1e6 / dco_period_ps(p, presets.band, 192, at, period_scale);
    double kdco_mhz = (f64 - f192) / 128;
    if (!(kdco_mhz > 0))
        throw std::runtime_error("the DCO table does not fall in frequency with the fine code in band " +
                                 std::to_string(presets.band));
    presets.fine = static_cast<int>(std::clamp(std::round(64 + (f64 - fcw * 100) / kdco_mhz), 0.0, 255.0));
    presets.gain = static_cast<int>(std::clamp(std::round(16 * 100 / kdco_mhz), 1.0, 65535.0));
    int next = presets.band < 63 ? presets.band + 1 : presets.band - 1;
    double band_mhz = std::abs(f64 - 1e6 / dco_period_ps(p, next, 64, at, period_scale));
    presets.band_step = static_cast<int>(std::clamp(std::round(256 * band_mhz / kdco_mhz), 0.0, 65535.0));

    double full_scale = 1 << reg::supply_bits;
    // a step that needs vtdc at or above vdd presets the code at its rail
    double vtdc = vtdc_for_step(p, target / 16, at.temp);
    double density = vtdc < at.vdd ? density_for_vtdc(p, vtdc, at.vdd, at.temp) : 1;
    presets.supply = static_cast<int>(std::clamp(std::round(density * full_scale), 0.0, full_scale - 1));
    presets.weight = preset_weight(p, at.temp);
    return presets;
}

Writes start_writes(double fcw, const Presets& presets, int control, int start_offset, bool preset_supply)
{
    long word = std::lround(fcw * 1048576);
    Writes writes = {{reg::fcw_low, static_cast<int>(word & 0xFFFF)},
                     {reg::fcw_high, static_cast<int>(word >> 16)},
                     {reg::gain, presets.gain},
                     {reg::preset_band, presets.band},
                     {reg::preset_fine, presets.fine}};
    if (preset_supply)
        writes.push_back({reg::preset_supply, presets.supply});
    writes.push_back({reg::start_offset, (start_offset + 256) % 256});
    writes.push_back({reg::control, reg::page});
    writes.push_back({reg::preset_band_step, presets.band_step});
    writes.push_back({reg::dither_weight, presets.weight});
    writes.push_back({reg::control, control});
    return writes;
}

// registers.hex of the loop bench: one {address, data} word of five hex digits a line, address F ends the list
Writes read_register_file(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");
    Writes writes;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream fields(line);
        std::string word, extra;
        if (!(fields >> word))
            continue;
        if (fields >> extra || word.size() != 5 || word.find_first_not_of("0123456789abcdefABCDEF") != std::string::npos)
            throw std::runtime_error(path + ":" + std::to_string(number) + ": not a five-digit hex word: " + line);
        int value = std::stoi(word, nullptr, 16);
        if (value >> 16 == 0xF)
            break;
        writes.push_back({value >> 16, value & 0xFFFF});
    }
    if (writes.empty())
        throw std::runtime_error(path + ": no register writes");
    return writes;
}

std::vector<double> output_phase_ps(const std::vector<Edge>& edges, double fcw)
{
    double word = quantised_fcw(fcw);
    std::vector<double> phase;
    for (const Edge& edge : edges)
        phase.push_back((edge.ring_phase - word * edge.cycle) * reference_ps / word);
    return phase;
}

static std::unique_ptr<Loop> start(const Parameters& p, LoopOptions options, const Writes& writes)
{
    auto loop = std::make_unique<Loop>(p, options);
    for (const auto& write : writes)
        loop->write(write.first, write.second);
    return loop;
}

std::vector<double> transfer_frequencies(double lowest_hz, double highest_hz)
{
    std::vector<double> frequencies;
    for (double f = lowest_hz; f <= highest_hz * 1.0001; f *= std::pow(10.0, 1.0 / 12))
        frequencies.push_back(f);
    return frequencies;
}

// 20 ps of sinusoidal reference phase, the output's answer taken over whole periods of the tone
TransferRun measure_transfer(const Parameters& p, const std::vector<double>& frequencies_hz)
{
    const double fcw = 6.25, amplitude_ps = 20;
    const long settle = 3000, length = 16384;
    Conditions corner{p.vdd, p.temp};
    Presets presets = find_presets(p, fcw, corner);
    Writes writes = start_writes(fcw, presets, full_control | reg::preset_start, 0, true);

    TransferRun run;
    uint64_t seed = 11;
    for (double requested : frequencies_hz) {
        double bin = std::max(1.0, std::round(requested * length * reference_period_s));
        double cycles_per_sample = bin / length;
        LoopOptions options;
        options.seed = seed++;
        options.vtdc_start = settled_vtdc(p, presets.supply / double(1 << reg::supply_bits), p.vdd);
        options.reference_delay_ps = [=](long cycle) {
            return cycle < settle ? 0.0 : amplitude_ps * std::sin(2 * pi * cycles_per_sample * (cycle - settle));
        };
        auto loop = start(p, options, writes);
        std::vector<Edge> edges;
        for (long cycle = 0; cycle < settle + length; ++cycle) {
            Edge edge = loop->step();
            if (cycle >= settle)
                edges.push_back(edge);
        }
        // the ring is read at the moved edge, so the edge's own delay is added back to give the output's delay
        std::vector<double> phase = output_phase_ps(edges, fcw);
        std::vector<double> reference(length), output(length);
        for (long n = 0; n < length; ++n) {
            reference[n] = options.reference_delay_ps(settle + n);
            output[n] = reference[n] - phase[n];
        }
        run.points.push_back({cycles_per_sample * reference_hz, tone(output, cycles_per_sample) /
                                                                    tone(reference, cycles_per_sample)});
    }
    run.low_gain = std::abs(run.points.front().gain);
    return run;
}

std::vector<double> locked_phase_series(const Parameters& p, double fcw, double temp, size_t samples, uint64_t seed,
                                        bool ring_noise)
{
    const long settle = 20000;
    Conditions at{p.vdd, temp};
    Presets presets = find_presets(p, fcw, at);
    LoopOptions options;
    options.seed = seed;
    options.ring_noise = ring_noise;
    options.vtdc_start = settled_vtdc(p, presets.supply / double(1 << reg::supply_bits), at.vdd, at.temp);
    options.conditions = [=](double) { return at; };
    auto loop = start(p, options, start_writes(fcw, presets, full_control | reg::preset_start, 0, true));

    std::vector<Edge> edges;
    for (long cycle = 0; cycle < settle + static_cast<long>(samples); ++cycle) {
        Edge edge = loop->step();
        if (cycle >= settle) {
            if (!edge.lock)
                throw std::runtime_error("lock lost at FCW " + std::to_string(fcw) + " and " + std::to_string(temp) +
                                         " C during the recorded run");
            edges.push_back(edge);
        }
    }
    return output_phase_ps(edges, fcw);
}

double jitter_ps(const Parameters& p, double fcw)
{
    std::vector<double> phase = locked_phase_series(p, fcw, p.temp, 131072, 23);
    for (double& value : phase)
        value *= 1e-12;
    return 1e12 * integrated_rms(spectrum(phase, reference_hz, 32768), 10e3, 50e6);
}

// The ring is scaled so that the preset fine code rests at 48, inside the outer quarter where probes run, and the
// record starts at the first probe. The locked jitter row settles for 20000 cycles and never sees a probe.
double probe_jitter_ps(const Parameters& p, double fcw)
{
    const size_t samples = 16384;
    const int fine = 48;
    Conditions at{p.vdd, p.temp};
    Presets presets = find_presets(p, fcw, at);
    LoopOptions options;
    options.seed = 23;
    options.period_scale = dco_period_ps(p, presets.band, presets.fine, at, 1) / dco_period_ps(p, presets.band, fine, at, 1);
    options.vtdc_start = settled_vtdc(p, presets.supply / double(1 << reg::supply_bits), p.vdd);
    options.conditions = [=](double) { return at; };
    presets.fine = fine;
    auto loop = start(p, options, start_writes(fcw, presets, full_control | reg::preset_start, 0, true));

    std::vector<Edge> edges;
    for (long cycle = 0; cycle < 20000 + static_cast<long>(samples) && edges.size() < samples; ++cycle) {
        Edge edge = loop->step();
        if (edges.empty() && edge.coarse == edge.band)
            continue;
        if (!edge.lock)
            throw std::runtime_error("lock lost at FCW " + std::to_string(fcw) + " during the probe record");
        edges.push_back(edge);
    }
    if (edges.size() < samples)
        throw std::runtime_error("no probe in the first 20000 cycles at FCW " + std::to_string(fcw));
    std::vector<double> phase = output_phase_ps(edges, fcw);
    for (double& value : phase)
        value *= 1e-12;
    return 1e12 * integrated_rms(spectrum(phase, reference_hz, samples), 10e3, 50e6);
}

// the table is stretched so that the target moves by placement eighths of a band step
double lock_us(const Parameters& p, double fcw, int placement)
{
    Conditions corner{p.vdd, p.temp};
    Presets presets = find_presets(p, fcw, corner);
    int band = std::min(presets.band, 62);
    double band_ratio = dco_period_ps(p, band + 1, 128, corner, 1) / dco_period_ps(p, band, 128, corner, 1) - 1;

    LoopOptions options;
    options.seed = 31 + placement;
    options.period_scale = 1 + band_ratio * placement / 8;
    options.vtdc_start = settled_vtdc(p, presets.supply / double(1 << reg::supply_bits), p.vdd);
    auto loop = start(p, options, start_writes(fcw, presets, full_control, 0, true));

    std::vector<double> time;
    std::vector<bool> lock;
    for (long cycle = 0; cycle < 6000; ++cycle) {
        Edge edge = loop->step();
        if (cycle >= 2) {
            time.push_back(edge.time_s - 2 * reference_period_s);
            lock.push_back(edge.lock);
        }
    }
    return 1e6 * lock_time(time, lock);
}

double calibration_us(const Parameters& p)
{
    const double fcw = 6.25;
    Conditions corner{p.vdd, p.temp};
    Presets presets = find_presets(p, fcw, corner);
    LoopOptions options;
    options.seed = 41;
    // the modulator runs the accumulator's reset code, which follows PRESET_SUPPLY until enable, so vtdc
    // starts where that code settles it
    options.vtdc_start = settled_vtdc(p, reset_values().supply / double(1 << reg::supply_bits), p.vdd);
    auto loop = start(p, options, start_writes(fcw, presets, full_control | reg::preset_start, 0, false));

    std::vector<double> time, ratio;
    double enabled = -1;
    for (long cycle = 0; cycle < 100000; ++cycle) {
        Edge edge = loop->step();
        if (enabled < 0 && !loop->writing())
            enabled = edge.time_s;
        // a stopped ring has no period to hold the step to
        if (edge.period_ps <= 0)
            continue;
        time.push_back(edge.time_s);
        ratio.push_back(edge.step_ps / (edge.period_ps / 16));
    }
    return 1e6 * (settling_time(time, ratio, 1, 0.08) - enabled);
}

// supply 0.09 V toward the far end in 1 ms, then the whole temperature range in 10 ms
double drift_excursion_ps(const Parameters& p, double vdd_step, uint64_t seed, const DriftTrace& trace)
{
    const double fcw = 6.25, period = reference_ps / fcw;
    const long supply_cycles = 100000, temp_cycles = 1000000;
    double vdd_start = p.vdd, vdd_end = p.vdd + vdd_step;
    double temp_start = p.temp <= 42.5 ? -40 : 125;
    double temp_end = temp_start < 0 ? 125 : -40;

    auto ramp_start = std::make_shared<double>(1e300);
    LoopOptions options;
    options.seed = seed;
    options.conditions = [=](double t) {
        double supply_part = std::clamp((t - *ramp_start) / (supply_cycles * reference_period_s), 0.0, 1.0);
        double temp_part = std::clamp((t - *ramp_start - supply_cycles * reference_period_s) /
                                          (temp_cycles * reference_period_s), 0.0, 1.0);
        return Conditions{vdd_start + (vdd_end - vdd_start) * supply_part,
                          temp_start + (temp_end - temp_start) * temp_part};
    };
    Conditions first{vdd_start, temp_start};
    Presets presets = find_presets(p, fcw, first);
    options.vtdc_start = settled_vtdc(p, presets.supply / double(1 << reg::supply_bits), vdd_start, temp_start);
    Loop loop(p, options);
    for (const auto& write : start_writes(fcw, presets, full_control, 0, true))
        loop.write(write.first, write.second);

    long cycle = 0, locked_at = -1;
    for (; cycle < 20000 && locked_at < 0; ++cycle)
        if (loop.step().lock)
            locked_at = cycle;
    if (locked_at < 0)
        throw std::runtime_error("no lock before the drift ramps");
    for (; cycle < locked_at + 2000; ++cycle)
        loop.step();

    double word = quantised_fcw(fcw), baseline = 0;
    const long baseline_cycles = 2000;
    for (long n = 0; n < baseline_cycles; ++n, ++cycle) {
        Edge edge = loop.step();
        baseline += (edge.ring_phase - word * edge.cycle) * period / baseline_cycles;
    }

    *ramp_start = cycle * reference_period_s;
    double excursion = 0;
    for (long n = 0; n < supply_cycles + temp_cycles; ++n) {
        Edge edge = loop.step();
        double error = (edge.ring_phase - word * edge.cycle) * period - baseline;
        excursion = std::max(excursion, edge.lock ? std::abs(error) : period);
        if (trace)
            trace(n, edge, options.conditions(edge.time_s), error);
        if (!edge.lock)
            break;
    }
    return excursion;
}

// The excursion swings by tens of ps with the noise and the hop timing, so twenty fixed seeds are run for the
// worst. A supply in the middle of its range has no nearer end, so it ramps both ways.
std::vector<DriftCase> drift_case_list(const Parameters& p)
{
    const double middle = 1.8, ramp = 0.09;
    const int seeds = 20;
    std::vector<double> steps = {p.vdd > middle ? -ramp : ramp};
    if (std::abs(p.vdd - middle) < 1e-3)
        steps = {-ramp, ramp};
    std::vector<DriftCase> cases;
    for (double step : steps)
        for (uint64_t seed = 51; seed < 51 + seeds; ++seed)
            cases.push_back({step, seed,
                             std::string(step < 0 ? "supply falling" : "supply rising") + ", seed " + std::to_string(seed)});
    return cases;
}

// in-band phase noise, 100 kHz to 1 MHz, after calibration at this temperature
double inband_dbc(const Parameters& p, double temp)
{
    const double fcw = 6.25, period = reference_ps / fcw;
    std::vector<double> phase = locked_phase_series(p, fcw, temp, 65536, 61);
    for (double& value : phase)
        value *= 2 * pi / period;
    return 10 * std::log10(mean_density(spectrum(phase, reference_hz, 4096), 100e3, 1e6) / 2);
}
