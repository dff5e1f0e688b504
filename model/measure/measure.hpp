#pragma once

#include "table.hpp"

#include <string>
#include <utility>
#include <vector>

using Results = std::vector<std::pair<std::string, double>>;

std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& signal, double vdd);
double value_at(const std::vector<double>& time, const std::vector<double>& signal, double t);
double integral(const std::vector<double>& time, const std::vector<double>& signal, double from, double to);

Results wander(const Table& table, const std::string& ref, const std::string& out, double vdd, double fcw, int cycles);
std::vector<std::pair<double, double>> phase(const Table& table, const std::string& ref, const std::string& out,
                                             double vdd, double fcw);
Results power(const Table& table, const std::string& ref, const std::vector<std::string>& currents, double vdd,
              int cycles);
std::vector<std::pair<double, double>> phase_settled(const Table& table, const std::string& ref,
                                                     const std::string& out, double vdd, double fcw, int cycles);
Results spread(const Table& table, const std::string& ref, const std::string& signal, double vdd, int cycles);

struct Series {
    Results results;
    std::vector<std::pair<double, double>> points;
};

Series residual(const Table& offset, const Table& reference, const std::string& ref, const std::string& out, double vdd,
                double fcw, double start_ps, int cycles);
Results first_error(const Table& offset, const Table& reference, const std::string& offset_predictions,
                    const std::string& reference_predictions, const std::string& ref, const std::string& out,
                    double vdd, double fcw, int cycles);
Results counts(const Table& table, const std::string& ref, const std::string& tap0, const std::string& tap4,
               const std::vector<std::string>& a_bits, const std::vector<std::string>& b_bits, double vdd, int cycles,
               double aperture_ps, double read_ns);
Results ring_start(const Table& table, const std::string& ref, const std::string& tap, double vdd);
Results agreement(const Table& first, const Table& second, double step_ps, int cycles, double from_ns,
                  double shift_ns);
Results startup(const Table& table, const std::string& signal, const std::string& supply, double vdd, int cycles);
Results tuning(const Table& table);
Results tdc_step(const Table& table, double target_ps);
Results band_step(const Table& table, double low_mhz, double high_mhz, int bank);
Results elapsed(const std::string& path);

// a fixed level, or the middle of two columns
struct KickLevel {
    double value = 0;
    std::string high, low;
};

Results kick(const Table& event, const Table& skipped, const std::string& signal, const KickLevel& level,
             double from_ns, double to_ns, const std::string& name);
