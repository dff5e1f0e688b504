#pragma once

#include "analysis.hpp"
#include "loop.hpp"

#include <cstdint>
#include <functional>
#include <string>
#include <utility>
#include <vector>

using Writes = std::vector<std::pair<int, int>>;

struct Presets {
    int band = 32;
    int fine = 128;
    int gain = 16000;
    int supply = reset_values().preset_supply;
    int band_step = 0x9500; // fine codes, Q8.8
    int weight = reset_values().weight;
};

double quantised_fcw(double fcw);
int preset_weight(const Parameters& p);
int preset_weight(const Parameters& p, double temp);
Presets find_presets(const Parameters& p, double fcw, const Conditions& at, double period_scale = 1);
Writes start_writes(double fcw, const Presets& presets, int control, int start_offset, bool preset_supply);
Writes read_register_file(const std::string& path);

// output phase against the reference in ps at each edge, early output positive as in the measurement tool
std::vector<double> output_phase_ps(const std::vector<Edge>& edges, double fcw);

struct TransferRun {
    std::vector<TransferPoint> points;
    double low_gain = 0;
};

TransferRun measure_transfer(const Parameters& p, const std::vector<double>& frequencies_hz);
std::vector<double> transfer_frequencies(double lowest_hz, double highest_hz);
std::vector<double> locked_phase_series(const Parameters& p, double fcw, double temp, size_t samples, uint64_t seed,
                                        bool ring_noise = true);
double jitter_ps(const Parameters& p, double fcw);
double probe_jitter_ps(const Parameters& p, double fcw);
double lock_us(const Parameters& p, double fcw, int placement);
double calibration_us(const Parameters& p);
// called at every edge of the ramps with the cycle since they began, the conditions and the phase error in ps
using DriftTrace = std::function<void(long, const Edge&, const Conditions&, double)>;
double drift_excursion_ps(const Parameters& p, double vdd_step, uint64_t seed, const DriftTrace& trace = {});
struct DriftCase {
    double vdd_step;
    uint64_t seed;
    std::string name;
};
std::vector<DriftCase> drift_case_list(const Parameters& p);
double inband_dbc(const Parameters& p, double temp);
