// params.txt reader
#include "params.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>

namespace dobbit {

namespace {

std::string trim(const std::string& text)
{
    std::size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    std::size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool valid_name(const std::string& name)
{
    if (name.empty() || !(std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_'))
        return false;
    for (char c : name)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
            return false;
    return true;
}

const std::set<std::string> required_names = {
    "corner", "vdd", "temp", "leg_codes", "leg_pullup_ohm", "leg_pulldown_ohm",
    "drv_rise_ps", "drv_fall_ps", "tx_latency_ps", "release_codes", "boost_width_ps",
    "boost_on_ps", "relring_period_ps", "padmon_delay_ps", "slicer_clk_to_q_ps",
    "slicer_setup_ps", "slicer_hold_ps", "rx_data_delay_ps", "dly_codes", "dly_delay_ps",
    "outb_delay_ps", "clk4_delay_ps", "clk4d_delay_ps", "deser_clk_to_q_ps", "vref_codes",
    "vref_rx_v", "chan_dt_ps", "write_step_far", "read_step_near",
    "energy_write_pj_per_bit", "energy_read_pj_per_bit",
};

const std::set<std::string> optional_names = {"ckdiv_delay_ps"};

Table table(const ParamFile& file, const std::string& codes, const std::string& values)
{
    Table t{file.numbers(codes), file.numbers(values)};
    if (t.x.size() != t.y.size())
        throw ParamError(codes + " has " + std::to_string(t.x.size()) + " entries but " + values +
                         " has " + std::to_string(t.y.size()));
    if (t.x.size() < 2)
        throw ParamError(codes + " needs at least two codes");
    for (std::size_t i = 1; i < t.x.size(); ++i)
        if (!(t.x[i] > t.x[i - 1]))
            throw ParamError(codes + " must increase strictly");
    return t;
}

double positive(const ParamFile& file, const std::string& name)
{
    double value = file.number(name);
    if (!(value > 0.0))
        throw ParamError(name + " must be positive, got " + file.text(name));
    return value;
}

double non_negative(const ParamFile& file, const std::string& name)
{
    double value = file.number(name);
    if (value < 0.0)
        throw ParamError(name + " must not be negative, got " + file.text(name));
    return value;
}

}  // namespace

ParamFile ParamFile::read(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw ParamError("cannot open parameter file " + path);
    std::stringstream buffer;
    buffer << in.rdbuf();
    return parse(buffer.str(), path);
}

ParamFile ParamFile::parse(const std::string& text, const std::string& origin)
{
    ParamFile file;
    file.origin_ = origin;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::string body = trim(line.substr(0, line.find('#')));
        if (body.empty())
            continue;
        std::size_t equals = body.find('=');
        std::string where = origin + ":" + std::to_string(number);
        if (equals == std::string::npos)
            throw ParamError(where + ": expected 'name = value', got '" + body + "'");
        std::string name = trim(body.substr(0, equals));
        std::string value = trim(body.substr(equals + 1));
        if (!valid_name(name))
            throw ParamError(where + ": bad name '" + name + "'");
        if (value.empty())
            throw ParamError(where + ": " + name + " has no value");
        if (file.values_.count(name))
            throw ParamError(where + ": " + name + " is given twice");
        file.values_[name] = value;
    }
    return file;
}

void ParamFile::set(const std::string& name, const std::string& value)
{
    if (!valid_name(name) || trim(value).empty())
        throw ParamError("cannot set '" + name + "' to '" + value + "'");
    values_[name] = trim(value);
}

bool ParamFile::has(const std::string& name) const { return values_.count(name) != 0; }

std::vector<std::string> ParamFile::names() const
{
    std::vector<std::string> out;
    for (const auto& entry : values_)
        out.push_back(entry.first);
    return out;
}

const std::string& ParamFile::text(const std::string& name) const
{
    auto found = values_.find(name);
    if (found == values_.end())
        throw ParamError(origin_ + ": " + name + " is missing");
    return found->second;
}

std::vector<double> ParamFile::numbers(const std::string& name) const
{
    std::istringstream words(text(name));
    std::vector<double> out;
    std::string word;
    while (words >> word) {
        char* end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
            throw ParamError(origin_ + ": " + name + " holds '" + word + "', which is not a number");
        out.push_back(value);
    }
    return out;
}

double ParamFile::number(const std::string& name) const
{
    std::vector<double> values = numbers(name);
    if (values.size() != 1)
        throw ParamError(origin_ + ": " + name + " must be one number, got '" + text(name) + "'");
    return values.front();
}

Params Params::from(const ParamFile& file)
{
    std::string unknown;
    for (const std::string& name : file.names())
        // trained_* record the codes a file was trained to, which the tests compare
        if (!required_names.count(name) && !optional_names.count(name) && name.rfind("trained_", 0) != 0)
            unknown += (unknown.empty() ? "" : ", ") + name;
    for (const std::string& name : required_names)
        if (!file.has(name))
            throw ParamError(file.origin() + ": " + name + " is missing" +
                             (unknown.empty() ? "" : " (names the model does not read: " + unknown + ")"));
    if (!unknown.empty())
        std::cerr << "params: ignored names the model does not read: " << unknown << "\n";

    Params p;
    p.corner = file.text("corner");
    if (!valid_name(p.corner))
        throw ParamError("corner '" + p.corner + "' is not a corner name");
    p.vdd = positive(file, "vdd");
    p.temp = file.number("temp");

    p.leg_pullup = table(file, "leg_codes", "leg_pullup_ohm");
    p.leg_pulldown = table(file, "leg_codes", "leg_pulldown_ohm");
    for (const Table* t : {&p.leg_pullup, &p.leg_pulldown})
        for (double ohm : t->y)
            if (!(ohm > 0.0))
                throw ParamError("leg resistances must be positive");

    p.drv_rise_ps = positive(file, "drv_rise_ps");
    p.drv_fall_ps = positive(file, "drv_fall_ps");
    p.tx_latency_ps = positive(file, "tx_latency_ps");

    std::vector<double> release = file.numbers("release_codes");
    p.boost_width_ps = file.numbers("boost_width_ps");
    if (release.size() != 8 || p.boost_width_ps.size() != 8)
        throw ParamError("release_codes and boost_width_ps must hold 8 entries each");
    for (int code = 0; code < 8; ++code) {
        if (release[code] != code)
            throw ParamError("release_codes must be 0 1 2 3 4 5 6 7");
        double width = p.boost_width_ps[code];
        if (!(width > 0.0) && width != -1.0)
            throw ParamError("boost_width_ps must be positive or -1, got " + std::to_string(width));
    }
    p.boost_on_ps = non_negative(file, "boost_on_ps");
    p.relring_period_ps = positive(file, "relring_period_ps");
    p.padmon_delay_ps = positive(file, "padmon_delay_ps");

    p.slicer_clk_to_q_ps = positive(file, "slicer_clk_to_q_ps");
    p.slicer_setup_ps = file.number("slicer_setup_ps");
    p.slicer_hold_ps = file.number("slicer_hold_ps");
    p.rx_data_delay_ps = non_negative(file, "rx_data_delay_ps");
    p.dly = table(file, "dly_codes", "dly_delay_ps");
    if (p.dly.x.front() != 0.0 || p.dly.x.back() != 127.0)
        throw ParamError("dly_codes must start at 0 and end at 127");
    p.outb_delay_ps = positive(file, "outb_delay_ps");
    p.clk4_delay_ps = positive(file, "clk4_delay_ps");
    p.clk4d_delay_ps = positive(file, "clk4d_delay_ps");
    p.deser_clk_to_q_ps = positive(file, "deser_clk_to_q_ps");
    p.vref_rx = table(file, "vref_codes", "vref_rx_v");

    p.chan_dt_ps = positive(file, "chan_dt_ps");
    p.write_step_far = file.numbers("write_step_far");
    p.read_step_near = file.numbers("read_step_near");
    if (p.write_step_far.size() < 16 || p.read_step_near.size() < 16)
        throw ParamError("write_step_far and read_step_near need at least 16 samples each");

    p.energy_write_pj_per_bit = non_negative(file, "energy_write_pj_per_bit");
    p.energy_read_pj_per_bit = non_negative(file, "energy_read_pj_per_bit");

    if (file.has("ckdiv_delay_ps")) {
        p.ckdiv_delay_ps = non_negative(file, "ckdiv_delay_ps");
        p.ckdiv_delay_measured = true;
    }
    return p;
}

}  // namespace dobbit
