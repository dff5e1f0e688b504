#include "table.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

bool parse_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return *end == '\0' && std::isfinite(value);
}

static std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// names match without case because ngspice writes them in lower case
const std::vector<double>& Table::column(const std::string& name) const
{
    for (size_t i = 0; i < names.size(); ++i)
        if (lower(names[i]) == lower(name))
            return columns[i];
    throw std::runtime_error(path + ": no column " + name);
}

static std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

Table read_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");

    Table table;
    table.path = path;
    std::string line;
    size_t line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::vector<std::string> fields = split(line);
        if (fields.empty())
            continue;

        if (table.names.empty()) {
            table.names = fields;
            table.columns.resize(fields.size());
            continue;
        }

        std::string where = path + ":" + std::to_string(line_number);
        if (fields.size() != table.names.size())
            throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields, header has " +
                                     std::to_string(table.names.size()));
        for (size_t i = 0; i < fields.size(); ++i) {
            double value;
            if (!parse_number(fields[i], value))
                throw std::runtime_error(where + ": not a number: " + fields[i]);
            table.columns[i].push_back(value);
        }
    }

    if (table.rows() == 0)
        throw std::runtime_error(path + ": empty table");
    return table;
}
