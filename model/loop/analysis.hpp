#pragma once

#include <complex>
#include <string>
#include <utility>
#include <vector>

struct TransferPoint {
    double frequency_hz;
    std::complex<double> gain;
};

std::complex<double> tone(const std::vector<double>& series, double cycles_per_sample);

double bandwidth_hz(std::vector<TransferPoint> points, double low_gain);
double peaking_db(const std::vector<TransferPoint>& points, double low_gain);

// single-sided spectrum of a sampled series: (frequency Hz, density in unit^2/Hz), Hann windows overlapped by half
std::vector<std::pair<double, double>> spectrum(const std::vector<double>& series, double sample_rate, size_t segment);
double integrated_rms(const std::vector<std::pair<double, double>>& density, double low_hz, double high_hz);
double mean_density(const std::vector<std::pair<double, double>>& density, double low_hz, double high_hz);

double lock_time(const std::vector<double>& time, const std::vector<bool>& lock);
double settling_time(const std::vector<double>& time, const std::vector<double>& value, double target,
                     double tolerance);

std::pair<std::string, double> worst(const std::vector<std::pair<std::string, double>>& cases);
