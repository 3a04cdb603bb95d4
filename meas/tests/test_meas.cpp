// Unit and CLI tests for dobbit-meas
#include "meas.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <random>
#include <sstream>

namespace fs = std::filesystem;

namespace {

int passed = 0;
int failed = 0;
fs::path folder;
std::string cli;

void check(bool ok, const std::string& what)
{
    if (ok) {
        ++passed;
    } else {
        ++failed;
        std::cerr << "FAIL " << what << "\n";
    }
}

void near(double got, double want, double tolerance, const std::string& what)
{
    std::ostringstream text;
    text << what << ": got " << got << ", want " << want << " +- " << tolerance;
    check(std::fabs(got - want) <= tolerance, text.str());
}

void throws(const std::function<void()>& action, const std::string& what)
{
    try {
        action();
        check(false, what + ": no error");
    } catch (const meas::Error&) {
        check(true, what);
    }
}

// Test waveforms

struct Point {
    double time;
    double value;
};

double at(const std::vector<Point>& points, double t)
{
    if (t <= points.front().time)
        return points.front().value;
    for (std::size_t i = 1; i < points.size(); ++i)
        if (t <= points[i].time) {
            const Point& a = points[i - 1];
            const Point& b = points[i];
            return a.value + (t - a.time) / (b.time - a.time) * (b.value - a.value);
        }
    return points.back().value;
}

// Rows on a 5 ps grid plus every corner, so interpolation of the file is exact.
std::vector<double> sample_times(const std::vector<Point>& corners, double start, double stop)
{
    std::vector<double> times;
    for (const Point& corner : corners)
        if (corner.time > start && corner.time < stop)
            times.push_back(corner.time);
    for (double t = start; t <= stop + 1e-16; t += 5e-12)
        times.push_back(t);
    std::sort(times.begin(), times.end());

    std::vector<double> kept;
    for (double t : times)
        if (kept.empty() || t - kept.back() > 5e-14)
            kept.push_back(t);
    return kept;
}

std::string write_file(const std::string& name, const std::string& text)
{
    fs::path path = folder / name;
    std::ofstream(path) << text;
    return path.string();
}

std::string write_wave(const std::string& name, const std::vector<std::string>& names,
                       const std::vector<double>& times,
                       const std::vector<std::function<double(double)>>& columns)
{
    std::string text;
    for (const std::string& each : names)
        text += " " + each;
    text += "\n";
    char cell[32];
    for (double t : times) {
        std::snprintf(cell, sizeof cell, " %.12e", t);
        text += cell;
        for (const auto& column : columns) {
            std::snprintf(cell, sizeof cell, " %.12e", column(t));
            text += cell;
        }
        text += "\n";
    }
    return write_file(name, text);
}

const double ui = 625e-12;
const double t0 = 1e-9;
const double vref = 0.9;
const double edge = 60e-12;

// A bit stream with one level per bit. Where the bit changes, the ramp is placed so it
// crosses vref at the boundary plus shift(boundary, rising). Other level steps are centred.
std::vector<Point> stream(const std::string& bits, const std::vector<double>& levels,
                          const std::function<double(std::size_t, bool)>& shift)
{
    std::vector<Point> points{{0.0, levels[0]}};
    for (std::size_t k = 1; k < bits.size(); ++k) {
        double from = levels[k - 1];
        double to = levels[k];
        if (from == to)
            continue;
        double boundary = t0 + static_cast<double>(k) * ui;
        double start = boundary - 0.5 * edge;
        if (bits[k] != bits[k - 1])
            start = boundary + shift(k, bits[k] == '1') - edge * (vref - from) / (to - from);
        points.push_back({start, from});
        points.push_back({start + edge, to});
    }
    points.push_back({t0 + static_cast<double>(bits.size() + 1) * ui, levels.back()});
    return points;
}

std::vector<double> two_levels(const std::string& bits, double low, double high)
{
    std::vector<double> levels;
    for (char bit : bits)
        levels.push_back(bit == '1' ? high : low);
    return levels;
}

std::string write_stream(const std::string& name, const std::string& bits,
                         const std::vector<Point>& points)
{
    double stop = t0 + static_cast<double>(bits.size() + 1) * ui;
    return write_wave(name, {"time", "v(dq)", "vref"}, sample_times(points, 0.0, stop),
                      {[&](double t) { return at(points, t); }, [](double) { return vref; }});
}

auto no_shift = [](std::size_t, bool) { return 0.0; };

// CLI runner

struct Run {
    int status;
    std::string out;
    std::string err;
};

std::string slurp(const fs::path& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

Run run(const std::string& arguments)
{
    fs::path out = folder / "cli.out";
    fs::path err = folder / "cli.err";
    std::string command = "'" + cli + "' " + arguments + " >'" + out.string() + "' 2>'" + err.string() + "'";
    int status = std::system(command.c_str());
    return {status, slurp(out), slurp(err)};
}

// Every stdout line must read "name = number".
std::map<std::string, double> figures(const std::string& text, const std::string& what)
{
    std::map<std::string, double> result;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string name, equals, number, extra;
        bool ok = static_cast<bool>(words >> name >> equals >> number) && equals == "=" && !(words >> extra);
        double value = 0.0;
        try {
            value = meas::parse_number(number, name);
        } catch (const meas::Error&) {
            ok = false;
        }
        check(ok, what + ": line '" + line + "' is not name = number");
        result[name] = value;
    }
    return result;
}

void fails(const std::string& arguments, const std::string& what)
{
    Run result = run(arguments);
    check(result.status != 0, what + ": exit status 0");
    check(result.err.find("dobbit-meas: ") != std::string::npos, what + ": no message on stderr");
    check(result.out.empty(), what + ": printed on stdout");
}

// Tests

void test_prbs7()
{
    // hand-worked from x[n] = x[n-6] xor x[n-7] with seven ones before x[0]
    check(meas::prbs7(32) == "00000010000011000010100011110010", "prbs7 prefix for seed 0x7F");

    std::string bits = meas::prbs7(254);
    check(bits.substr(0, 127) == bits.substr(127), "prbs7 repeats after 127");
    bool shorter = false;
    for (std::size_t period = 1; period < 127; ++period)
        if (bits.substr(0, 127) == bits.substr(period, 127))
            shorter = true;
    check(!shorter, "prbs7 has no shorter period");
    check(std::count(bits.begin(), bits.begin() + 127, '1') == 64, "prbs7 has 64 ones a period");

    std::string doubled = bits.substr(0, 127) + bits.substr(0, 127);
    check(doubled.find(meas::prbs7(127, 0x15)) != std::string::npos, "other seed gives a shifted sequence");
    throws([] { meas::prbs7(8, 0); }, "prbs7 seed 0");
    throws([] { meas::prbs7(8, 0x80); }, "prbs7 seed 0x80");
}

void test_eye_height()
{
    std::string bits = meas::prbs7(40);
    std::string file = write_stream("height.txt", bits, stream(bits, two_levels(bits, 0.62, 1.31), no_shift));
    meas::Waveform wave = meas::Waveform::read(file);

    meas::EyeResult result = meas::eye(wave, "v(dq)", "0.9", t0, ui, bits);
    near(result.height_v, 0.69, 0.0069, "eye height of a trapezoid stream");
    check(result.errors == 0, "trapezoid stream has no errors");
    meas::EyeResult by_vector = meas::eye(wave, "v(dq)", "vref", t0, ui, bits);
    near(by_vector.height_v, result.height_v, 1e-12, "vref as a vector matches vref in volts");

    // the lowest one and the highest zero set the height, first or last in the list
    for (bool worst_first : {true, false}) {
        std::vector<double> levels = two_levels(bits, 0.50, 1.30);
        std::vector<std::size_t> ones, zeros;
        for (std::size_t k = 0; k < bits.size(); ++k)
            (bits[k] == '1' ? ones : zeros).push_back(k);
        levels[worst_first ? ones.front() : ones.back()] = 1.10;
        levels[ones[ones.size() / 2]] = 1.20;
        levels[worst_first ? zeros.front() : zeros.back()] = 0.75;
        levels[zeros[zeros.size() / 2]] = 0.65;

        std::string name = worst_first ? "worst_first.txt" : "worst_last.txt";
        meas::Waveform worst = meas::Waveform::read(write_stream(name, bits, stream(bits, levels, no_shift)));
        meas::EyeResult picked = meas::eye(worst, "v(dq)", "vref", t0, ui, bits);
        near(picked.height_v, 0.35, 0.0035, std::string("worst height, worst ") + (worst_first ? "first" : "last"));
    }

    // A one below every zero makes the height negative, and the width closes.
    std::vector<double> levels = two_levels(bits, 0.60, 1.30);
    levels[bits.find('1')] = 0.50;
    meas::Waveform wrong = meas::Waveform::read(write_stream("wrong.txt", bits, stream(bits, levels, no_shift)));
    meas::EyeResult closed = meas::eye(wrong, "v(dq)", "vref", t0, ui, bits);
    near(closed.height_v, -0.10, 0.001, "height with a wrong bit");
    check(closed.errors == 1, "one bit on the wrong side");
    check(closed.width_ui == 0.0, "width is 0 with a wrong bit");
}

void test_eye_width()
{
    std::string bits = meas::prbs7(30);
    std::vector<double> levels = two_levels(bits, 0.55, 1.25);

    // Rise crossings 100 ps late and fall crossings 40 ps early give 212 + 272 ps at 1 ps
    // steps. A fall offset taken with the wrong sign would read 524 ps.
    auto skewed = [](std::size_t, bool rising) { return rising ? 100e-12 : -40e-12; };
    meas::Waveform wave = meas::Waveform::read(write_stream("width.txt", bits, stream(bits, levels, skewed)));
    meas::EyeResult result = meas::eye(wave, "v(dq)", "vref", t0, ui, bits);
    near(result.width_ui * ui, 484e-12, 0.5e-12, "width from known crossings");
    near(result.width_ui * ui, 485e-12, 2e-12, "width within the scan step");

    // clean edges read just under 1 UI because the scan stays inside the slot
    meas::Waveform clean = meas::Waveform::read(write_stream("clean.txt", bits, stream(bits, levels, no_shift)));
    near(meas::eye(clean, "v(dq)", "vref", t0, ui, bits).width_ui, 624.0 / 625.0, 1e-9, "width of clean edges");

    // The latest rise sets the left side and the earliest fall the right side. Each worst
    // edge is placed first and then last, with a milder one elsewhere.
    std::vector<std::size_t> rises, falls;
    for (std::size_t k = 1; k < bits.size(); ++k)
        if (bits[k] != bits[k - 1])
            (bits[k] == '1' ? rises : falls).push_back(k);
    for (bool worst_first : {true, false}) {
        std::size_t late = worst_first ? rises.front() : rises.back();
        std::size_t early = worst_first ? falls.front() : falls.back();
        std::size_t mild_rise = rises[rises.size() / 2];
        std::size_t mild_fall = falls[falls.size() / 2];
        auto jitter = [&](std::size_t k, bool) {
            if (k == late)
                return 150e-12;
            if (k == mild_rise)
                return 60e-12;
            if (k == early)
                return -80e-12;
            if (k == mild_fall)
                return -30e-12;
            return 0.0;
        };
        std::string name = worst_first ? "jitter_first.txt" : "jitter_last.txt";
        meas::Waveform jittered = meas::Waveform::read(write_stream(name, bits, stream(bits, levels, jitter)));
        meas::EyeResult picked = meas::eye(jittered, "v(dq)", "vref", t0, ui, bits);
        near(picked.width_ui * ui, (162 + 232) * 1e-12, 0.5e-12,
             std::string("worst width, worst edges ") + (worst_first ? "first" : "last"));
    }

    // every UI slot must lie inside the data
    throws([&] { meas::eye(wave, "v(dq)", "vref", -100e-12, ui, bits); }, "eye starts before the data");
    throws([&] { meas::eye(wave, "v(dq)", "vref", t0 + 2 * ui, ui, bits); }, "eye ends after the data");
    throws([&] { meas::eye(wave, "v(dq)", "vref", t0, ui, "0120"); }, "eye bits not binary");
    throws([&] { meas::eye(wave, "v(dq)", "vref", t0, ui, "1111"); }, "eye without zeros");
    throws([&] { meas::eye(wave, "v(dx)", "vref", t0, ui, bits); }, "eye signal absent");
    throws([&] { meas::eye(wave, "v(dq)", "vref_rx", t0, ui, bits); }, "eye vref absent");
}

const char* good_wave =
    " time            q0              q1\n"
    " 0.00000000e+00  0.00000000e+00  1.80000000e+00\n"
    " 1.00000000e-09  1.80000000e+00  0.00000000e+00\n"
    " 2.00000000e-09  1.80000000e+00  1.80000000e+00\n"
    " 3.00000000e-09  0.00000000e+00  1.80000000e+00\n";

void test_reader()
{
    meas::Waveform wave = meas::Waveform::read(write_file("good.txt", good_wave));
    check(wave.names().size() == 3 && wave.time().size() == 4, "reader shape");
    near(wave.value("q0", 0.25e-9), 0.45, 1e-12, "interpolation inside a step");
    near(wave.value("q1", 3e-9), 1.8, 1e-12, "interpolation at the last row");
    throws([&] { wave.value("q0", 3.1e-9); }, "interpolation after the data");
    throws([&] { wave.value("q0", -1e-12); }, "interpolation before the data");

    // malformed files
    std::string header = " time q0 q1\n";
    std::map<std::string, std::string> bad = {
        {"missing", ""},
        {"empty", ""},
        {"blank", "\n  \n"},
        {"header_only", header},
        {"one_row", header + " 0 1 2\n"},
        {"ragged", header + " 0 1 2\n 1e-9 1\n"},
        {"long_row", header + " 0 1 2\n 1e-9 1 2 3\n"},
        {"text", header + " 0 1 2\n 1e-9 1 x2\n"},
        {"suffix", header + " 0 1 2\n 1e-9 1 2V\n"},
        {"nan", header + " 0 1 2\n 1e-9 1 nan\n"},
        {"decreasing", header + " 0 1 2\n 2e-9 1 2\n 1e-9 1 2\n"},
        {"no_names", " 0 1 2\n 1e-9 1 2\n"},
        {"two_scales", " time q0 time q1\n 0 1 0 2\n 1e-9 1 1e-9 2\n"},
    };
    for (const auto& [name, text] : bad) {
        std::string path = (folder / (name + ".txt")).string();
        if (name != "missing")
            write_file(name + ".txt", text);
        throws([&] { meas::Waveform::read(path); }, "reader rejects " + name);
        fails("eye --file '" + path + "' --signal q0 --vref 0.9 --t0 0 --ui 1e-10 --bits 10",
              "cli rejects " + name);
    }
    throws([&] { wave.column("q2"); }, "absent vector");

    // a repeated time point is one row, holding the later values
    meas::Waveform repeated = meas::Waveform::read(
        write_file("repeated.txt", header + " 0 1 2\n 1e-9 1 2\n 1e-9 0.5 3\n 2e-9 0 4\n"));
    check(repeated.time().size() == 3, "repeated time merged");
    near(repeated.value("q0", 1e-9), 0.5, 1e-12, "repeated time keeps the later row");
    near(repeated.value("q1", 1.5e-9), 3.5, 1e-12, "repeated time interpolates from the later row");
    throws([&] { meas::Probe(wave, "0.9x"); }, "probe neither vector nor number");
}

void test_bits()
{
    // q toggles every ns, sampled on a 5 ps grid
    auto square = [](double t) { return std::fmod(t, 2e-9) < 1e-9 ? 0.0 : 1.8; };
    std::vector<double> times;
    for (int i = 0; i <= 4000; ++i)
        times.push_back(i * 5e-12);
    std::string file = write_wave("bits.txt", {"time", "q0", "q1"}, times,
                                  {square, [&](double t) { return 1.8 - square(t); }});
    meas::Waveform wave = meas::Waveform::read(file);

    std::vector<meas::Expectation> expected;
    for (int k = 0; k < 20; ++k) {
        double t = (k + 0.5) * 1e-9;
        expected.push_back({"q0", t, k % 2});
        expected.push_back({"q1", t, 1 - k % 2});
    }
    meas::CompareResult clean = meas::compare_bits(wave, expected, 0.9);
    check(clean.bits == 40 && clean.errors == 0, "bit compare all right");

    // planted errors at the first and the last position
    std::vector<meas::Expectation> planted = expected;
    planted.front().bit ^= 1;
    planted.back().bit ^= 1;
    meas::CompareResult result = meas::compare_bits(wave, planted, 0.9);
    check(result.bits == 40 && result.errors == 2, "bit compare counts both planted errors");
    check(result.mismatches.size() == 2 && result.mismatches[0].expected.time == planted.front().time &&
              result.mismatches[1].expected.name == "q1" && result.mismatches[1].expected.time == planted.back().time,
          "bit compare lists the first and the last position");

    meas::Expectation parsed = meas::parse_expectation("q0@1.2345e-07=1");
    check(parsed.name == "q0" && parsed.time == 1.2345e-07 && parsed.bit == 1, "parse NAME@TIME=BIT");
    for (const char* spec : {"q0@1e-9", "q0=1", "@1e-9=1", "q0@=1", "q0@1e-9x=1", "q0@1e-9=2", "q0@1e-9="})
        throws([=] { meas::parse_expectation(spec); }, std::string("bad spec ") + spec);
    throws([&] { meas::compare_bits(wave, {{"q2", 1e-9, 1}}, 0.9); }, "compare absent vector");
    throws([&] { meas::compare_bits(wave, {{"q0", 21e-9, 1}}, 0.9); }, "compare after the data");
    throws([&] { meas::compare_bits(wave, {}, 0.9); }, "compare nothing");

    std::string list = write_file("expect.txt", "# first two bits\nq0@0.5e-9=0\n\nq1@0.5e-9=1\n");
    check(meas::read_expectations(list).size() == 2, "expect file read");
    std::string bad_list = write_file("bad_expect.txt", "q0@0.5e-9=0 q1@0.5e-9=1\n");
    throws([&] { meas::read_expectations(bad_list); }, "expect file with two specs a line");
    throws([&] { meas::read_expectations((folder / "none.txt").string()); }, "expect file missing");
}

void test_energy()
{
    std::vector<double> times;
    for (int i = 0; i <= 10; ++i)
        times.push_back(i * 1e-9);
    std::string file = write_wave("energy.txt", {"time", "vdd", "i(vdd)", "i(vramp)", "i(vsink)"}, times,
                                  {[](double) { return 1.8; }, [](double) { return -10e-3; },
                                   [](double t) { return -10e-3 * t / 10e-9; }, [](double) { return 5e-3; }});
    meas::Waveform wave = meas::Waveform::read(file);

    near(meas::energy(wave, "vdd", {"i(vdd)"}, 0.0, 10e-9), 180e-12, 1e-18, "constant 10 mA at 1.8 V for 10 ns");
    near(meas::energy(wave, "1.8", {"i(vdd)"}, 0.0, 10e-9), 180e-12, 1e-18, "supply given in volts");
    near(meas::energy(wave, "vdd", {"i(vramp)"}, 0.0, 10e-9), 90e-12, 1e-18, "ramp over the file");
    near(meas::energy(wave, "vdd", {"i(vramp)"}, 2.5e-9, 7.5e-9), 45e-12, 1e-18, "ramp between samples");
    near(meas::energy(wave, "vdd", {"i(vdd)", "i(vramp)"}, 0.0, 10e-9), 270e-12, 1e-18, "currents summed");
    near(meas::energy(wave, "vdd", {"i(vsink)"}, 0.0, 10e-9), -90e-12, 1e-18, "current into the source");

    throws([&] { meas::energy(wave, "vdd", {"i(vdd)"}, 5e-9, 5e-9); }, "energy empty window");
    throws([&] { meas::energy(wave, "vdd", {"i(vdd)"}, 0.0, 11e-9); }, "energy window after the data");
    throws([&] { meas::energy(wave, "vdd", {"i(vx)"}, 0.0, 10e-9); }, "energy current absent");
    throws([&] { meas::energy(wave, "vddx", {"i(vdd)"}, 0.0, 10e-9); }, "energy voltage absent");
}

meas::PwlSpec pwl_spec()
{
    meas::PwlSpec spec;
    spec.bits = "0110";
    spec.t0 = 1e-9;
    spec.ui = 625e-12;
    spec.edge = 60e-12;
    spec.low = 0.0;
    spec.high = 1.8;
    return spec;
}

bool same_points(const std::vector<meas::PwlPoint>& got, const std::vector<Point>& want)
{
    if (got.size() != want.size())
        return false;
    for (std::size_t i = 0; i < got.size(); ++i)
        if (std::fabs(got[i].time - want[i].time) > 1e-18 || got[i].value != want[i].value)
            return false;
    return true;
}

void test_pwl()
{
    meas::PwlSpec spec = pwl_spec();
    check(same_points(meas::pwl_points(spec),
                      {{0.97e-9, 0.0}, {1.595e-9, 0.0}, {1.655e-9, 1.8}, {2.845e-9, 1.8}, {2.905e-9, 0.0}, {3.53e-9, 0.0}}),
          "pwl holds the first and last bit");

    spec.bits = "1001";
    check(same_points(meas::pwl_points(spec),
                      {{0.97e-9, 1.8}, {1.595e-9, 1.8}, {1.655e-9, 0.0}, {2.845e-9, 0.0}, {2.905e-9, 1.8}, {3.53e-9, 1.8}}),
          "pwl holds a first one");

    spec.bits = "0110";
    spec.hold_before = 0.9;
    spec.hold_after = 0.9;
    check(same_points(meas::pwl_points(spec),
                      {{0.97e-9, 0.9}, {1.03e-9, 0.0}, {1.595e-9, 0.0}, {1.655e-9, 1.8}, {2.845e-9, 1.8},
                       {2.905e-9, 0.0}, {3.47e-9, 0.0}, {3.53e-9, 0.9}}),
          "pwl with hold levels");

    // a PWL stream read back as a wave has clean edges on the boundaries
    spec = pwl_spec();
    spec.bits = meas::prbs7(20);
    std::vector<Point> points;
    for (const meas::PwlPoint& point : meas::pwl_points(spec))
        points.push_back({point.time, point.value});
    points.push_back({t0 + 22 * ui, points.back().value});
    meas::Waveform wave = meas::Waveform::read(write_stream("pwl_wave.txt", spec.bits, points));
    meas::EyeResult result = meas::eye(wave, "v(dq)", "vref", spec.t0, spec.ui, spec.bits);
    near(result.height_v, 1.8, 1e-9, "pwl stream eye height");
    near(result.width_ui, 624.0 / 625.0, 1e-9, "pwl stream eye width");

    spec = pwl_spec();
    spec.edge = spec.ui;
    throws([&] { meas::pwl_points(spec); }, "pwl edge as long as a UI");
    spec = pwl_spec();
    spec.t0 = 10e-12;
    throws([&] { meas::pwl_points(spec); }, "pwl point before time 0");
    spec = pwl_spec();
    spec.bits = "01a";
    throws([&] { meas::pwl_points(spec); }, "pwl bits not binary");
}

void test_cli()
{
    // prbs7
    Run prbs = run("prbs7 --count 127 --seed 0x7F");
    check(prbs.status == 0 && prbs.out == meas::prbs7(127) + "\n", "cli prbs7 prints the bit string");
    check(run("prbs7 --count 5").out == "00000\n", "cli prbs7 default seed");
    fails("prbs7 --count 0", "cli prbs7 count 0");
    fails("prbs7 --count 8 --seed 0", "cli prbs7 seed 0");

    // eye
    std::string bits = meas::prbs7(40);
    std::string file = (folder / "height.txt").string();
    Run eye = run("eye --file '" + file + "' --signal 'v(dq)' --vref 0.9 --t0 1e-9 --ui 625e-12 --bits " + bits);
    std::map<std::string, double> eye_figures = figures(eye.out, "cli eye");
    check(eye.status == 0 && eye_figures.size() == 3, "cli eye prints three figures");
    near(eye_figures["eye_mv"], 690.0, 6.9, "cli eye_mv in mV");
    near(eye_figures["eye_ui"], 624.0 / 625.0, 1e-5, "cli eye_ui");
    check(eye_figures.count("eye_errors") && eye_figures["eye_errors"] == 0.0, "cli eye_errors");
    fails("eye --file '" + file + "' --signal 'v(dq)' --vref 0.9 --t0 1e-9 --ui 625e-12 --bits " + bits + "1111",
          "cli eye window outside the data");
    fails("eye --file '" + file + "' --signal 'v(dx)' --vref 0.9 --t0 1e-9 --ui 625e-12 --bits " + bits,
          "cli eye absent vector");
    fails("eye --file '" + file + "' --signal 'v(dq)' --vref 0.9 --t0 1e-9 --bits " + bits, "cli eye missing --ui");
    fails("eye --file '" + file + "' --signal 'v(dq)' --vref 0.9 --t0 1e-9 --ui 625ps --bits " + bits,
          "cli eye unit suffix");

    // bits
    std::string wave = (folder / "bits.txt").string();
    Run compare = run("bits --file '" + wave + "' --threshold 0.9 --list --expect q0@0.5e-9=1 q1@0.5e-9=1 q0@1.5e-9=1");
    std::map<std::string, double> compare_figures = figures(compare.out, "cli bits");
    check(compare.status == 0 && compare_figures.size() == 2 && compare_figures["errors"] == 1.0 &&
              compare_figures["bits"] == 3.0,
          "cli bits prints errors and bits");
    check(std::count(compare.err.begin(), compare.err.end(), '\n') == 1 &&
              compare.err.find("q0@5e-10") != std::string::npos,
          "cli bits --list names the one mismatch");
    Run from_file = run("bits --file '" + wave + "' --threshold 0.9 --expect-file '" +
                        (folder / "expect.txt").string() + "' --expect q0@1.5e-9=1");
    std::map<std::string, double> file_figures = figures(from_file.out, "cli bits file");
    check(from_file.status == 0 && file_figures["errors"] == 0.0 && file_figures["bits"] == 3.0 &&
              from_file.err.empty(),
          "cli bits from a file");
    fails("bits --file '" + wave + "' --expect q0@0.5e-9=1", "cli bits without threshold");
    fails("bits --file '" + wave + "' --threshold 0.9", "cli bits without expectations");
    fails("bits --file '" + wave + "' --threshold 0.9 --expect q0@0.5e-9", "cli bits bad spec");

    // energy
    std::string supply = (folder / "energy.txt").string();
    Run energy = run("energy --file '" + supply + "' --voltage vdd --current 'i(vdd)' 'i(vramp)' --from 0 --to 10e-9 --bits 16");
    std::map<std::string, double> energy_figures = figures(energy.out, "cli energy");
    check(energy.status == 0 && energy_figures.size() == 2, "cli energy prints two figures");
    near(energy_figures["energy_pj"], 270.0, 1e-3, "cli energy_pj");
    near(energy_figures["energy_pj_per_bit"], 270.0 / 16, 1e-4, "cli energy_pj_per_bit");
    Run repeated = run("energy --file '" + supply + "' --voltage 1.8 --current 'i(vdd)' --current 'i(vramp)' --from 0 --to 10e-9 --bits 1");
    near(figures(repeated.out, "cli energy repeated")["energy_pj"], 270.0, 1e-3, "cli energy with --current twice");
    fails("energy --file '" + supply + "' --voltage vdd --current 'i(vdd)' --from 0 --to 10e-9 --bits 0", "cli energy zero bits");
    fails("energy --file '" + supply + "' --voltage vdd --from 0 --to 10e-9 --bits 1", "cli energy without current");

    // pwl
    meas::PwlSpec spec = pwl_spec();
    Run pwl = run("pwl --bits 0110 --t0 1e-9 --ui 625e-12 --edge 60e-12 --low 0 --high 1.8");
    check(pwl.status == 0 && pwl.out == meas::pwl_text(spec), "cli pwl text");
    check(pwl.out.rfind("9.7e-10 0\n1.595e-09 0\n", 0) == 0, "cli pwl one pair a line");
    spec.hold_before = 0.9;
    Run held = run("pwl --bits 0110 --t0 1e-9 --ui 625e-12 --edge 60e-12 --low 0 --high 1.8 --hold-before 0.9");
    check(held.status == 0 && held.out == meas::pwl_text(spec), "cli pwl hold before");
    fails("pwl --bits 0110 --t0 1e-9 --ui 625e-12 --edge 700e-12 --low 0 --high 1.8", "cli pwl edge too long");

    // usage
    fails("", "cli without command");
    fails("jitter --file x", "cli unknown command");
    fails("prbs7 --count 8 --colour red", "cli unknown option");
    fails("prbs7 --count 8 9", "cli two values for one option");
    Run usage = run("prbs7 8");
    check(usage.status != 0 && usage.err.find("usage:") != std::string::npos, "cli usage text on a stray word");
}

}  // namespace

int main(int argc, char** argv)
{
    cli = argc > 1 ? fs::absolute(argv[1]).string() : "build/meas/dobbit-meas";
    std::random_device random;
    folder = fs::temp_directory_path() / ("dobbit_meas_test_" + std::to_string(random()));
    fs::create_directories(folder);

    try {
        test_prbs7();
        test_eye_height();
        test_eye_width();
        test_reader();
        test_bits();
        test_energy();
        test_pwl();
        test_cli();
    } catch (const std::exception& error) {
        check(false, std::string("unexpected exception: ") + error.what());
    }

    fs::remove_all(folder);
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
