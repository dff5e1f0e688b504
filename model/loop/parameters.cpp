#include "parameters.hpp"

#include "lines.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

static bool parse_integer(const std::string& text, int low, int high, int& value)
{
    double number;
    if (!parse_number(text, number) || number != std::floor(number) || number < low || number > high)
        return false;
    value = static_cast<int>(number);
    return true;
}

double interpolate(const Curve& curve, double x)
{
    if (curve.size() < 2)
        throw std::runtime_error("interpolation needs two points");
    size_t i = 1;
    while (i + 1 < curve.size() && curve[i].first < x)
        ++i;
    const auto& a = curve[i - 1];
    const auto& b = curve[i];
    return a.second + (x - a.first) * (b.second - a.second) / (b.first - a.first);
}

static std::string number_text(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

static void sort_unique(Curve& curve, const std::string& where, const std::string& table)
{
    std::sort(curve.begin(), curve.end());
    for (size_t i = 1; i < curve.size(); ++i)
        if (curve[i].first == curve[i - 1].first)
            throw std::runtime_error(where + ": " + table + " repeats " + std::to_string(curve[i].first));
}

// a temperature heading's own tables, gathered until the next heading or the end of the file
struct Section {
    std::string where;
    TemperatureTables tables;
    std::map<std::string, double> values;
    std::set<std::string> rows;
    std::set<int> dither_codes;
};

static const std::set<std::string> section_scalars = {"tdc_load_ms", "conv_event_share", "conv_bleed_ms",
                                                      "conv_decap_pf"};
static const std::set<std::string> section_rows = {"dco_period", "tdc_step", "tdc_dither"};

static void check_step_table(const Curve& table, const std::string& where)
{
    if (table.size() < 2)
        throw std::runtime_error(where + ": tdc_step needs two supplies");
    for (size_t i = 1; i < table.size(); ++i)
        if (table[i].second >= table[i - 1].second)
            throw std::runtime_error(where + ": tdc_step must fall as vtdc rises");
}

static void check_converter(double load_ms, double share, double bleed_ms, double decap_pf, const std::string& where)
{
    if (!(decap_pf > 0) || load_ms < 0 || bleed_ms < 0 || load_ms + bleed_ms <= 0 || !(share > 0 && share < 1))
        throw std::runtime_error(where + ": a converter or tdc load scalar is out of its range");
}

Parameters read_parameters(const std::string& path, Use use)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");

    const std::set<std::string> scalars = {"vdd", "temp", "dco_supply_ppm_per_mv", "dco_temp_ppm_per_c",
                                           "tdc_load_ms", "conv_event_share", "conv_bleed_ms", "conv_decap_pf",
                                           "ring_white_dbc", "ring_flicker_corner_hz", "probe_faster_one_cycle_ps",
                                           "probe_faster_two_cycle_ps", "probe_slower_one_cycle_ps",
                                           "probe_slower_two_cycle_ps"};
    const std::map<std::string, size_t> row_widths = {{"dco_period", 3}, {"tap_offset", 2}, {"tdc_step", 2},
                                                      {"tdc_dither", 2}, {"tdc_window", 2}, {"conv_settled", 2}};

    Parameters p;
    p.path = path;
    std::map<std::string, double> values;
    std::set<int> taps, dither_codes;
    std::set<std::string> tables;
    std::vector<Section> sections;

    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number);
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;)
            words.push_back(word);
        if (words.empty() || words[0][0] == '#')
            continue;

        // the lines after a heading hold the tables of that temperature
        if (words[0] == "temperature") {
            Section section;
            if (words.size() != 2 || !parse_number(words[1], section.tables.temp) || section.tables.temp < -273)
                throw std::runtime_error(where + ": temperature needs one value in C: " + line);
            section.where = where;
            sections.push_back(section);
            continue;
        }
        Section* section = sections.empty() ? nullptr : &sections.back();

        if (words[0] == "scalar") {
            double value;
            if (words.size() != 3 || !scalars.count(words[1]) || (section && !section_scalars.count(words[1])))
                throw std::runtime_error(where + ": unknown line: " + line);
            if (!parse_number(words[2], value))
                throw std::runtime_error(where + ": not a number: " + words[2]);
            auto& into = section ? section->values : values;
            if (into.count(words[1]))
                throw std::runtime_error(where + ": " + words[1] + " given twice");
            into[words[1]] = value;
            continue;
        }

        if (words[0] != "row" || words.size() < 2 || !row_widths.count(words[1]) ||
            words.size() != 2 + row_widths.at(words[1]) || (section && !section_rows.count(words[1])))
            throw std::runtime_error(where + ": unknown line: " + line);
        const std::string& table = words[1];
        std::vector<double> v;
        for (size_t i = 2; i < words.size(); ++i) {
            double value;
            if (!parse_number(words[i], value))
                throw std::runtime_error(where + ": not a number: " + words[i]);
            v.push_back(value);
        }
        (section ? section->rows : tables).insert(table);

        if (table == "dco_period") {
            int band, fine;
            if (!parse_integer(words[2], 0, 63, band) || !parse_integer(words[3], 0, 255, fine) || !(v[2] > 0))
                throw std::runtime_error(where + ": dco_period needs a band 0 to 63, a fine code 0 to 255 and a "
                                         "positive period");
            (section ? section->tables.dco_period : p.dco_period)[band].push_back({fine, v[2]});
        } else if (table == "tap_offset") {
            int index;
            if (!parse_integer(words[2], 0, 7, index) || !taps.insert(index).second)
                throw std::runtime_error(where + ": tap_offset needs each index 0 to 7 once");
            p.tap_offset_ps[index] = v[1];
        } else if (table == "tdc_step") {
            if (!(v[0] > 0) || !(v[1] > 0))
                throw std::runtime_error(where + ": tdc_step needs a positive supply and step");
            (section ? section->tables.tdc_step : p.tdc_step).push_back({v[0], v[1]});
        } else if (table == "tdc_dither") {
            int code;
            if (!parse_integer(words[2], 1, 3, code) || !(section ? section->dither_codes : dither_codes).insert(code).second ||
                v[1] < 0 || v[1] > 2)
                throw std::runtime_error(where + ": tdc_dither needs each code 1 to 3 once and a share 0 to 2");
            (section ? section->tables.tdc_dither : p.tdc_dither)[code] = v[1];
        } else if (table == "tdc_window") {
            int count;
            if (!parse_integer(words[3], 0, 8, count))
                throw std::runtime_error(where + ": tdc_window needs a count 0 to 8");
            p.tdc_window.push_back({v[0], count});
        } else {
            if (v[0] < 0 || v[0] > 1 || !(v[1] > 0))
                throw std::runtime_error(where + ": conv_settled needs a density 0 to 1 and a positive vtdc");
            p.conv_settled.push_back({v[0], v[1]});
        }
    }

    // Ring noise, drift, the converter check and the probe's lead are left out of a trajectory's file. The
    // settling run's behavioural ring follows the static table, so a trajectory takes no lead.
    const std::set<std::string> figures_only = {"dco_supply_ppm_per_mv", "dco_temp_ppm_per_c", "ring_white_dbc",
                                                "ring_flicker_corner_hz", "conv_settled", "probe_faster_one_cycle_ps",
                                                "probe_faster_two_cycle_ps", "probe_slower_one_cycle_ps",
                                                "probe_slower_two_cycle_ps"};
    for (const std::string& name : scalars)
        if (!values.count(name) && (use == Use::figures || !figures_only.count(name)))
            throw std::runtime_error(path + ": missing scalar " + name);
    for (const auto& entry : row_widths)
        if (!tables.count(entry.first) && (use == Use::figures || !figures_only.count(entry.first)))
            throw std::runtime_error(path + ": missing rows of " + entry.first);

    auto value = [&](const std::string& name) { return values.count(name) ? values[name] : 0.0; };
    p.vdd = value("vdd");
    p.temp = value("temp");
    p.dco_supply_ppm_per_mv = value("dco_supply_ppm_per_mv");
    p.dco_temp_ppm_per_c = value("dco_temp_ppm_per_c");
    p.tdc_load_ms = value("tdc_load_ms");
    p.conv_event_share = value("conv_event_share");
    p.conv_bleed_ms = value("conv_bleed_ms");
    p.conv_decap_pf = value("conv_decap_pf");
    p.ring_white_dbc = value("ring_white_dbc");
    p.ring_flicker_corner_hz = value("ring_flicker_corner_hz");
    p.probe_lead_ps = {{{value("probe_slower_one_cycle_ps"), value("probe_slower_two_cycle_ps")},
                        {value("probe_faster_one_cycle_ps"), value("probe_faster_two_cycle_ps")}}};

    if (!(p.vdd > 0) || p.ring_flicker_corner_hz < 0 || (values.count("ring_white_dbc") && p.ring_white_dbc > -40) ||
        std::any_of(p.probe_lead_ps.begin(), p.probe_lead_ps.end(),
                    [](const auto& side) { return std::fabs(side[0]) > 100 || std::fabs(side[1]) > 100; }))
        throw std::runtime_error(path + ": a scalar is out of its range");
    check_converter(p.tdc_load_ms, p.conv_event_share, p.conv_bleed_ms, p.conv_decap_pf, path);

    if (use == Use::figures && p.dco_period.size() != 64)
        throw std::runtime_error(path + ": dco_period covers " + std::to_string(p.dco_period.size()) +
                                 " bands, the band search needs all 64");
    for (auto& band : p.dco_period) {
        sort_unique(band.second, path, "dco_period band " + std::to_string(band.first));
        if (band.second.size() < 2)
            throw std::runtime_error(path + ": dco_period band " + std::to_string(band.first) +
                                     " needs two fine codes");
    }
    if (taps.size() != 8)
        throw std::runtime_error(path + ": tap_offset needs all eight taps");
    if (dither_codes.size() != 3)
        throw std::runtime_error(path + ": tdc_dither needs codes 1 to 3");

    sort_unique(p.tdc_step, path, "tdc_step");
    sort_unique(p.tdc_window, path, "tdc_window");
    sort_unique(p.conv_settled, path, "conv_settled");
    check_step_table(p.tdc_step, path);
    if (p.tdc_window.size() < 2 || p.tdc_window.front().second != 0)
        throw std::runtime_error(path + ": tdc_window needs two rows and must start at count 0");

    // each other temperature holds every table that moves with temperature, over the corner's own bands
    if (sections.empty())
        return p;
    p.temperatures.push_back({p.temp, p.dco_period, p.tdc_step, p.tdc_dither, p.tdc_load_ms, p.conv_event_share,
                              p.conv_bleed_ms, p.conv_decap_pf});
    for (Section& section : sections) {
        TemperatureTables& t = section.tables;
        std::string where = section.where + " (temperature " + number_text(t.temp) + ")";
        for (const std::string& name : section_scalars)
            if (!section.values.count(name))
                throw std::runtime_error(where + ": missing scalar " + name);
        for (const std::string& name : section_rows)
            if (!section.rows.count(name))
                throw std::runtime_error(where + ": missing rows of " + name);
        t.tdc_load_ms = section.values["tdc_load_ms"];
        t.conv_event_share = section.values["conv_event_share"];
        t.conv_bleed_ms = section.values["conv_bleed_ms"];
        t.conv_decap_pf = section.values["conv_decap_pf"];
        check_converter(t.tdc_load_ms, t.conv_event_share, t.conv_bleed_ms, t.conv_decap_pf, where);
        if (section.dither_codes.size() != 3)
            throw std::runtime_error(where + ": tdc_dither needs codes 1 to 3");
        sort_unique(t.tdc_step, where, "tdc_step");
        check_step_table(t.tdc_step, where);
        for (auto& band : t.dco_period) {
            sort_unique(band.second, where, "dco_period band " + std::to_string(band.first));
            if (band.second.size() < 2)
                throw std::runtime_error(where + ": dco_period band " + std::to_string(band.first) +
                                         " needs two fine codes");
        }
        for (const auto& band : p.dco_period)
            if (!t.dco_period.count(band.first))
                throw std::runtime_error(where + ": dco_period has no band " + std::to_string(band.first));
        if (t.dco_period.size() != p.dco_period.size())
            throw std::runtime_error(where + ": dco_period holds a band that the corner's table does not");
        p.temperatures.push_back(t);
    }
    std::sort(p.temperatures.begin(), p.temperatures.end(),
              [](const TemperatureTables& a, const TemperatureTables& b) { return a.temp < b.temp; });
    for (size_t i = 1; i < p.temperatures.size(); ++i)
        if (p.temperatures[i].temp == p.temperatures[i - 1].temp)
            throw std::runtime_error(path + ": temperature " + number_text(p.temperatures[i].temp) +
                                     " given twice (the corner's own is " + number_text(p.temp) + ")");
    return p;
}

TemperatureWeight temperature_weight(const Parameters& p, double temp)
{
    const auto& points = p.temperatures;
    if (points.size() < 2)
        throw std::runtime_error(p.path + ": tables at one temperature alone");
    size_t i = 1;
    while (i + 1 < points.size() && points[i].temp < temp)
        ++i;
    return {&points[i - 1], &points[i], (temp - points[i - 1].temp) / (points[i].temp - points[i - 1].temp)};
}
