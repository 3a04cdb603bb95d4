// Lane measurements on ngspice wrdata files
#pragma once

#include <cstddef>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

// Every failure (bad file, bad argument, time outside the data) throws this.
class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Strict number parse, the whole text must be one finite number
double parse_number(const std::string& text, const std::string& what);

// A wrdata file written with wr_singlescale and wr_vecnames
class Waveform {
public:
    static Waveform read(const std::string& path);

    const std::string& path() const { return path_; }
    const std::vector<std::string>& names() const { return names_; }
    const std::vector<double>& time() const { return columns_.front(); }
    const std::vector<double>& column(const std::string& name) const;
    bool has(const std::string& name) const;

    // Linear interpolation, throws outside [start, stop]
    double value(const std::string& name, double t) const;
    double start() const { return time().front(); }
    double stop() const { return time().back(); }

private:
    std::size_t index(const std::string& name) const;

    std::string path_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

// A vector of the file or a fixed level, as in --vref 0.9 or --vref vref
class Probe {
public:
    Probe(const Waveform& wave, const std::string& name_or_volts);
    double operator()(double t) const;

private:
    const Waveform* wave_;
    std::string name_;
    double volts_ = 0.0;
};

// Stimulus
std::string prbs7(std::size_t count, unsigned seed = 0x7F);

struct PwlSpec {
    std::string bits;
    double t0 = 0.0;
    double ui = 0.0;
    double edge = 0.0;
    double low = 0.0;
    double high = 0.0;
    std::optional<double> hold_before;
    std::optional<double> hold_after;
};

struct PwlPoint {
    double time;
    double value;
};

std::vector<PwlPoint> pwl_points(const PwlSpec& spec);
std::string pwl_text(const PwlSpec& spec);

// Eye at the bit centres
struct EyeResult {
    double height_v;   // min over ones minus max over zeros of v - vref
    double width_ui;   // open interval around the centre, 1 ps resolution
    int errors;        // bits on the wrong side at their centre
};

EyeResult eye(const Waveform& wave, const std::string& signal, const std::string& vref,
              double t0, double ui, const std::string& bits);

// Bit compare
struct Expectation {
    std::string name;
    double time;
    int bit;
};

struct Mismatch {
    Expectation expected;
    double volts;
};

struct CompareResult {
    int bits = 0;
    int errors = 0;
    std::vector<Mismatch> mismatches;
};

Expectation parse_expectation(const std::string& spec);
std::vector<Expectation> read_expectations(const std::string& path);
CompareResult compare_bits(const Waveform& wave, const std::vector<Expectation>& expected,
                           double threshold);

// Supply energy in joules, delivered power is -v*i for an ngspice source
double energy(const Waveform& wave, const std::string& voltage,
              const std::vector<std::string>& currents, double from, double to);

}  // namespace meas
