#pragma once

#include "measure.hpp"
#include "table.hpp"

#include <string>
#include <vector>

// one probe of a run: its length in reference cycles and the time at which its codes start to change
struct ProbePlan {
    int cycles;
    double start_s;
};

std::vector<ProbePlan> read_probe_plan(const Table& plan);

Results probe(const Table& run, const Table& reference, const Table& steady, const std::vector<ProbePlan>& plan,
              const std::vector<std::string>& signals, double vdd, double fine_step_s, const std::string& name);
