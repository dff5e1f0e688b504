#pragma once

#include <functional>
#include <string>
#include <vector>

bool parse_number(const std::string& text, double& value);

// every line of the file that holds a field, with PATH:LINE to begin its error messages
void read_lines(const std::string& path,
                const std::function<void(const std::vector<std::string>& fields, const std::string& where)>& each);
