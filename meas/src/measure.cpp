// Eye, bit compare and energy
#include "meas.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>

namespace meas {

static const double scan_step = 1e-12;

static void check_bits(const std::string& bits)
{
    if (bits.empty())
        throw Error("bit string is empty");
    if (bits.find_first_not_of("01") != std::string::npos)
        throw Error("bit string '" + bits + "' holds something other than 0 and 1");
}

EyeResult eye(const Waveform& wave, const std::string& signal, const std::string& vref,
              double t0, double ui, const std::string& bits)
{
    check_bits(bits);
    if (!(ui > 0.0))
        throw Error("ui must be positive");
    if (bits.find('0') == std::string::npos || bits.find('1') == std::string::npos)
        throw Error("eye needs at least one 0 and one 1 in the bit string");

    // Every UI slot must lie inside the file. The 1 fs slack absorbs rounding in t0 + n*ui.
    const double slack = 1e-15;
    double end = t0 + static_cast<double>(bits.size()) * ui;
    if (t0 < wave.start() - slack || end > wave.stop() + slack) {
        std::ostringstream message;
        message << wave.path() << ": bits span [" << t0 << ", " << end
                << "] but the data covers [" << wave.start() << ", " << wave.stop() << "]";
        throw Error(message.str());
    }

    Probe level(wave, signal);
    Probe reference(wave, vref);
    auto margin = [&](double t, char bit) {
        double above = level(t) - reference(t);
        return bit == '1' ? above : -above;
    };

    // The scan stops at the slot edges. A clean eye reads just under 1 UI.
    const long steps = static_cast<long>(std::floor(0.5 * ui / scan_step + 1e-6));
    double lowest_one = std::numeric_limits<double>::infinity();
    double highest_zero = -std::numeric_limits<double>::infinity();
    long left = steps;
    long right = steps;
    int errors = 0;

    for (std::size_t k = 0; k < bits.size(); ++k) {
        double centre = t0 + (static_cast<double>(k) + 0.5) * ui;
        double above = level(centre) - reference(centre);
        if (bits[k] == '1')
            lowest_one = std::min(lowest_one, above);
        else
            highest_zero = std::max(highest_zero, above);

        if (!(margin(centre, bits[k]) > 0.0)) {
            ++errors;
            left = right = 0;
            continue;
        }

        // widen while the bit stays right, no further than the narrowest so far
        long reach = 0;
        while (reach < right && margin(centre + (reach + 1) * scan_step, bits[k]) > 0.0)
            ++reach;
        right = reach;
        reach = 0;
        while (reach < left && margin(centre - (reach + 1) * scan_step, bits[k]) > 0.0)
            ++reach;
        left = reach;
    }

    EyeResult result;
    result.height_v = lowest_one - highest_zero;
    result.width_ui = static_cast<double>(left + right) * scan_step / ui;
    result.errors = errors;
    return result;
}

Expectation parse_expectation(const std::string& spec)
{
    std::size_t equals = spec.rfind('=');
    std::size_t at = spec.rfind('@', equals);
    if (equals == std::string::npos || at == std::string::npos || at == 0)
        throw Error("expectation '" + spec + "' is not NAME@TIME=BIT");

    Expectation expected;
    expected.name = spec.substr(0, at);
    expected.time = parse_number(spec.substr(at + 1, equals - at - 1), "expectation '" + spec + "' time");
    std::string bit = spec.substr(equals + 1);
    if (bit != "0" && bit != "1")
        throw Error("expectation '" + spec + "' bit must be 0 or 1");
    expected.bit = bit == "1";
    return expected;
}

std::vector<Expectation> read_expectations(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");

    // one spec a line, blank lines and # comments skipped
    std::vector<Expectation> list;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream stream(line);
        std::string word, extra;
        if (!(stream >> word) || word[0] == '#')
            continue;
        if (stream >> extra)
            throw Error(path + ": line '" + line + "' holds more than one expectation");
        list.push_back(parse_expectation(word));
    }
    if (list.empty())
        throw Error(path + ": no expectations");
    return list;
}

CompareResult compare_bits(const Waveform& wave, const std::vector<Expectation>& expected,
                           double threshold)
{
    if (expected.empty())
        throw Error("no bits to compare");

    CompareResult result;
    for (const Expectation& each : expected) {
        double volts = wave.value(each.name, each.time);
        int read = volts > threshold ? 1 : 0;
        ++result.bits;
        if (read != each.bit) {
            ++result.errors;
            result.mismatches.push_back({each, volts});
        }
    }
    return result;
}

double energy(const Waveform& wave, const std::string& voltage,
              const std::vector<std::string>& currents, double from, double to)
{
    if (currents.empty())
        throw Error("energy needs at least one current");
    if (!(to > from))
        throw Error("energy window must have to > from");
    if (from < wave.start() || to > wave.stop()) {
        std::ostringstream message;
        message << wave.path() << ": energy window [" << from << ", " << to
                << "] outside the data [" << wave.start() << ", " << wave.stop() << "]";
        throw Error(message.str());
    }

    // window ends interpolated, samples in between taken as they are
    std::vector<double> times{from};
    for (double t : wave.time())
        if (t > from && t < to)
            times.push_back(t);
    times.push_back(to);

    Probe supply(wave, voltage);
    double total = 0.0;
    for (const std::string& name : currents) {
        double previous = -supply(from) * wave.value(name, from);
        for (std::size_t i = 1; i < times.size(); ++i) {
            double power = -supply(times[i]) * wave.value(name, times[i]);
            total += 0.5 * (previous + power) * (times[i] - times[i - 1]);
            previous = power;
        }
    }
    return total;
}

}  // namespace meas
