// PRBS7 and PWL stimulus
#include "meas.hpp"

#include <cstdio>

namespace meas {

std::string prbs7(std::size_t count, unsigned seed)
{
    if (seed == 0 || seed > 0x7F)
        throw Error("prbs7 seed must be 1 to 0x7F");

    // The state holds the last seven bits, newest in bit 0. Each new bit is
    // x[n-6] xor x[n-7] (x^7 + x^6 + 1) and is both output and shifted in.
    unsigned state = seed;
    std::string bits;
    bits.reserve(count);
    for (std::size_t i = 0; i < count; ++i) {
        unsigned next = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | next) & 0x7Fu;
        bits += next ? '1' : '0';
    }
    return bits;
}

std::vector<PwlPoint> pwl_points(const PwlSpec& spec)
{
    if (spec.bits.empty() || spec.bits.find_first_not_of("01") != std::string::npos)
        throw Error("pwl bits must be a non-empty string of 0 and 1");
    if (!(spec.ui > 0.0) || !(spec.edge > 0.0) || !(spec.edge < spec.ui))
        throw Error("pwl needs 0 < edge < ui");
    if (spec.t0 - 0.5 * spec.edge < 0.0)
        throw Error("pwl t0 must be at least half an edge so no point falls before time 0");

    // levels[0] is the hold before, levels[n + 1] the hold after
    std::size_t n = spec.bits.size();
    std::vector<double> levels;
    levels.push_back(0.0);
    for (char bit : spec.bits)
        levels.push_back(bit == '1' ? spec.high : spec.low);
    levels.push_back(spec.hold_after.value_or(levels[n]));
    levels[0] = spec.hold_before.value_or(levels[1]);

    // a ramp centred on each boundary where the level changes
    double half = 0.5 * spec.edge;
    std::vector<PwlPoint> points{{spec.t0 - half, levels[0]}};
    for (std::size_t k = 0; k <= n; ++k) {
        if (levels[k] == levels[k + 1])
            continue;
        double boundary = spec.t0 + static_cast<double>(k) * spec.ui;
        if (points.back().time < boundary - half)
            points.push_back({boundary - half, levels[k]});
        points.push_back({boundary + half, levels[k + 1]});
    }
    double end = spec.t0 + static_cast<double>(n) * spec.ui + half;
    if (points.back().time < end)
        points.push_back({end, levels[n + 1]});
    return points;
}

std::string pwl_text(const PwlSpec& spec)
{
    std::string text;
    char line[64];
    for (const PwlPoint& point : pwl_points(spec)) {
        std::snprintf(line, sizeof line, "%.12g %.6g\n", point.time, point.value);
        text += line;
    }
    return text;
}

}  // namespace meas
