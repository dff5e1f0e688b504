#pragma once

#include <string>
#include <utility>
#include <vector>

using Figures = std::vector<std::pair<std::string, double>>;

struct Kick {
    double time;
    double edge_reference;
    double edge_kicked;
};

struct KickRun {
    double period;
    double rise;
    double charge;
    double baseline;
    std::vector<Kick> kicks;
};

struct DeviceNoise {
    std::string device;
    double total_rms;
    double flicker_rms;
};

struct NoisePoint {
    double time;
    std::vector<DeviceNoise> devices;
};

struct Sensitivity {
    double phase;
    double radians_per_coulomb;
};

KickRun read_kicks(const std::string& path);
std::vector<NoisePoint> read_noise(const std::string& path);
std::vector<Sensitivity> impulse_sensitivity(const KickRun& run);
Figures ring_noise(const KickRun& run, const std::vector<NoisePoint>& points, double band_low, double band_high,
                   int nodes, double offset);

struct ConverterRecord {
    std::vector<double> time, vtdc, load;
};

ConverterRecord read_converter(const std::string& path);
Figures event_share(const ConverterRecord& record, double vdd, double capacitance, double conductance, double from,
                    double to, int events);

Figures sensitivity(double nominal, double high, double low, double step);
std::vector<std::pair<double, double>> settled(const std::string& path, double reach);

struct PeriodRow {
    int band;
    int fine;
    double period_ps;
    bool measured;
};

std::vector<PeriodRow> period_table(const std::string& path);

// staircase rows of time ps and count from the window scan's samples, one at each threshold, so a sample
// that passes two counts at once gives a single row at the higher one
std::vector<std::pair<double, int>> window_table(const std::string& path, double resolution);
