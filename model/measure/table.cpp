#include "table.hpp"

#include <cctype>
#include <stdexcept>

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

Table read_table(const std::string& path)
{
    Table table;
    table.path = path;
    read_lines(path, [&](const std::vector<std::string>& fields, const std::string& where) {
        if (table.names.empty()) {
            table.names = fields;
            table.columns.resize(fields.size());
            return;
        }

        if (fields.size() != table.names.size())
            throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields, header has " +
                                     std::to_string(table.names.size()));
        for (size_t i = 0; i < fields.size(); ++i) {
            double value;
            if (!parse_number(fields[i], value))
                throw std::runtime_error(where + ": not a number: " + fields[i]);
            table.columns[i].push_back(value);
        }
    });

    if (table.rows() == 0)
        throw std::runtime_error(path + ": empty table");
    return table;
}
