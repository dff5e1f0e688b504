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
Results spread(const Table& table, const std::string& ref, const std::string& signal, double vdd, int cycles);
Results startup(const Table& table, const std::string& signal, const std::string& supply, double vdd, int cycles);
Results tuning(const Table& table);
Results tdc_step(const Table& table, double target_ps);
