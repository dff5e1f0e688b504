#pragma once

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

inline const double pi = std::acos(-1.0);

inline std::string tool, program, cases, scratch;
inline int passed = 0, failed = 0;

struct Run {
    int status;
    std::string out, err;
};

inline std::string slurp(const std::string& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

inline Run run(const std::string& arguments)
{
    std::string out = scratch + "/stdout.txt", err = scratch + "/stderr.txt";
    std::string command = "'" + tool + "' " + arguments + " >'" + out + "' 2>'" + err + "'";
    int status = std::system(command.c_str());
    return {status, slurp(out), slurp(err)};
}

inline void report(const std::string& name, bool ok, const std::string& detail)
{
    if (ok) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s: %s\n", name.c_str(), detail.c_str());
    }
}

// the last line that prints the figure, within tolerance of the expected value
inline void expect(const std::string& name, const Run& result, const std::string& figure, double expected,
                   double tolerance)
{
    std::istringstream lines(result.out);
    std::string line, prefix = figure + " = ";
    double value = NAN;
    while (std::getline(lines, line))
        if (line.rfind(prefix, 0) == 0)
            value = std::atof(line.c_str() + prefix.size());
    bool ok = result.status == 0 && std::fabs(value - expected) <= tolerance;
    char detail[256];
    std::snprintf(detail, sizeof detail, "%s = %.6g, expected %.6g +- %.3g (exit %d) %s", figure.c_str(), value,
                  expected, tolerance, result.status, result.err.c_str());
    report(name, ok, detail);
}

// a failure exits non-zero with nothing on stdout and the program's own message on stderr
inline void expect_failure(const std::string& name, const Run& result, const std::string& message = "")
{
    bool ok = result.status != 0 && result.out.empty() && result.err.rfind(program + ": ", 0) == 0 &&
              result.err.find(message) != std::string::npos;
    report(name, ok, "exit " + std::to_string(result.status) + ", stdout '" + result.out + "', stderr '" +
                         result.err + "'");
}

inline std::string write_text(const std::string& name, const std::string& text)
{
    std::string path = scratch + "/" + name;
    std::ofstream(path) << text;
    return path;
}

inline std::string in_cases(const std::string& name)
{
    return "'" + cases + "/" + name + "'";
}

inline bool start_tests(int argc, char** argv, const std::string& name)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: %s TOOL CASES SCRATCH\n", argv[0]);
        return false;
    }
    tool = argv[1];
    program = name;
    cases = argv[2];
    scratch = argv[3];
    std::filesystem::create_directories(scratch);
    return true;
}

inline int finish_tests()
{
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
