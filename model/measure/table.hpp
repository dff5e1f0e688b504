#pragma once

#include "lines.hpp"

#include <string>
#include <vector>

struct Table {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    size_t rows() const { return columns.empty() ? 0 : columns[0].size(); }
};

Table read_table(const std::string& path);
