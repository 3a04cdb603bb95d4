// wrdata reader and interpolation
#include "meas.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {

double parse_number(const std::string& text, const std::string& what)
{
    // strtod follows the C locale here because nothing in the tool calls setlocale.
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    double number = std::strtod(begin, &end);
    if (text.empty() || end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(number))
        throw Error(what + ": '" + text + "' is not a number");
    return number;
}

static std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

Waveform Waveform::read(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");

    Waveform wave;
    wave.path_ = path;

    // header
    std::string line;
    std::size_t line_number = 0;
    while (wave.names_.empty() && std::getline(file, line)) {
        ++line_number;
        wave.names_ = split(line);
    }
    if (wave.names_.empty())
        throw Error(path + ": empty file");
    if (wave.names_.front() != "time")
        throw Error(path + ": header starts with '" + wave.names_.front() +
                    "', expected 'time' (write with set wr_vecnames)");
    for (std::size_t i = 0; i < wave.names_.size(); ++i)
        for (std::size_t j = 0; j < i; ++j)
            if (wave.names_[i] == wave.names_[j])
                throw Error(path + ": vector '" + wave.names_[i] +
                            "' appears twice in the header (write with set wr_singlescale)");
    wave.columns_.resize(wave.names_.size());

    // rows
    while (std::getline(file, line)) {
        ++line_number;
        std::vector<std::string> words = split(line);
        if (words.empty())
            continue;
        std::string where = path + ":" + std::to_string(line_number);
        if (words.size() != wave.names_.size())
            throw Error(where + ": " + std::to_string(words.size()) + " columns, header has " +
                        std::to_string(wave.names_.size()));
        std::vector<double> row;
        for (std::size_t i = 0; i < words.size(); ++i)
            row.push_back(parse_number(words[i], where + " " + wave.names_[i]));

        // ngspice repeats a time point at breakpoints; the later row holds the settled values
        const std::vector<double>& t = wave.columns_.front();
        if (!t.empty() && row.front() == t.back()) {
            for (std::size_t i = 0; i < row.size(); ++i)
                wave.columns_[i].back() = row[i];
            continue;
        }
        if (!t.empty() && row.front() < t.back())
            throw Error(where + ": time does not increase");
        for (std::size_t i = 0; i < row.size(); ++i)
            wave.columns_[i].push_back(row[i]);
    }
    if (wave.columns_.front().size() < 2)
        throw Error(path + ": fewer than two data rows");
    return wave;
}

std::size_t Waveform::index(const std::string& name) const
{
    auto found = std::find(names_.begin(), names_.end(), name);
    if (found == names_.end()) {
        std::string known;
        for (const std::string& each : names_)
            known += " " + each;
        throw Error(path_ + ": no vector '" + name + "' (has:" + known + ")");
    }
    return static_cast<std::size_t>(found - names_.begin());
}

bool Waveform::has(const std::string& name) const
{
    return std::find(names_.begin(), names_.end(), name) != names_.end();
}

const std::vector<double>& Waveform::column(const std::string& name) const
{
    return columns_[index(name)];
}

double Waveform::value(const std::string& name, double t) const
{
    const std::vector<double>& y = column(name);
    const std::vector<double>& x = time();
    if (!(t >= x.front() && t <= x.back())) {
        std::ostringstream message;
        message << path_ << ": time " << t << " outside the data [" << x.front() << ", "
                << x.back() << "]";
        throw Error(message.str());
    }

    std::size_t upper = static_cast<std::size_t>(std::upper_bound(x.begin(), x.end(), t) - x.begin());
    if (upper == x.size())
        return y.back();
    std::size_t lower = upper - 1;
    double fraction = (t - x[lower]) / (x[upper] - x[lower]);
    return y[lower] + fraction * (y[upper] - y[lower]);
}

Probe::Probe(const Waveform& wave, const std::string& name_or_volts) : wave_(&wave)
{
    if (wave.has(name_or_volts)) {
        name_ = name_or_volts;
        return;
    }
    try {
        volts_ = parse_number(name_or_volts, "level");
    } catch (const Error&) {
        throw Error(wave.path() + ": '" + name_or_volts + "' is neither a vector nor a level in volts");
    }
}

double Probe::operator()(double t) const
{
    return name_.empty() ? volts_ : wave_->value(name_, t);
}

}  // namespace meas
