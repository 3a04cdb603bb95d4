// Runs the Verilated zq_cal against the replica and comparator behaviour measured by the zcal bench
#include <cerrno>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <random>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vzq_cal.h"
#include "verilated.h"

namespace {

constexpr int CODES = 64;
constexpr long MAX_CYCLES = 1000000;
constexpr double PI = 3.14159265358979323846;

struct Failure : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// node minus vref at every code, and node minus vref where the decision flips in each swap state
struct Side {
  std::vector<double> node;
  std::vector<double> trip;
};

struct Behaviour {
  Side zq;
  Side mid;
  int mid_pullup_code = -1;
  bool has_mid = false;
};

double number(const std::string& text, const std::string& name) {
  const char* begin = text.c_str();
  char* end = nullptr;
  errno = 0;
  double value = std::strtod(begin, &end);
  if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
    throw Failure("behaviour: " + name + " holds '" + text + "', not a number");
  return value;
}

std::map<std::string, std::vector<double>> read_values(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw Failure("behaviour: cannot read " + path);
  std::map<std::string, std::vector<double>> values;
  std::string line;
  int line_number = 0;
  while (std::getline(file, line)) {
    ++line_number;
    auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    auto equals = line.find('=');
    if (equals == std::string::npos)
      throw Failure("behaviour: line " + std::to_string(line_number) + " has no '='");
    std::istringstream name_stream(line.substr(0, equals));
    std::string name, extra;
    name_stream >> name;
    if (name.empty() || (name_stream >> extra))
      throw Failure("behaviour: line " + std::to_string(line_number) + " has no single name");
    if (values.count(name)) throw Failure("behaviour: " + name + " is given twice");
    std::istringstream value_stream(line.substr(equals + 1));
    std::vector<double> list;
    std::string word;
    while (value_stream >> word) list.push_back(number(word, name));
    if (list.empty()) throw Failure("behaviour: " + name + " has no value");
    values[name] = list;
  }
  return values;
}

std::vector<double> take(std::map<std::string, std::vector<double>>& values, const std::string& name,
                         size_t count) {
  auto found = values.find(name);
  if (found == values.end()) throw Failure("behaviour: " + name + " is missing");
  if (found->second.size() != count)
    throw Failure("behaviour: " + name + " has " + std::to_string(found->second.size()) +
                  " values, not " + std::to_string(count));
  auto list = found->second;
  values.erase(found);
  return list;
}

Behaviour read_behaviour(const std::string& path) {
  auto values = read_values(path);
  Behaviour behaviour;
  behaviour.zq.node = take(values, "zq_minus_vref_v", CODES);
  behaviour.zq.trip = take(values, "zq_trip_v", 2);
  if (values.count("mid_pullup_code")) {
    double code = take(values, "mid_pullup_code", 1)[0];
    if (code != std::floor(code) || code < 0 || code >= CODES)
      throw Failure("behaviour: mid_pullup_code is not a code");
    behaviour.mid_pullup_code = static_cast<int>(code);
    behaviour.mid.node = take(values, "mid_minus_vref_v", CODES);
    behaviour.mid.trip = take(values, "mid_trip_v", 2);
    behaviour.has_mid = true;
  }
  if (!values.empty()) throw Failure("behaviour: unknown name " + values.begin()->first);
  return behaviour;
}

// Box-Muller on mt19937, whose sequence is fixed by the standard
class Noise {
 public:
  Noise(double sigma, uint32_t seed) : sigma_(sigma), engine_(seed) {}
  double next() {
    if (sigma_ == 0.0) return 0.0;
    double u1 = (engine_() + 1.0) / 4294967297.0;
    double u2 = (engine_() + 1.0) / 4294967297.0;
    return sigma_ * std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * PI * u2);
  }

 private:
  double sigma_;
  std::mt19937 engine_;
};

struct Options {
  std::string behaviour;
  bool until_pulldown = false;
  double noise_v = 0.0;
  uint32_t seed = 1;
};

Options parse_options(int argc, char** argv) {
  Options options;
  for (int i = 1; i < argc; ++i) {
    std::string arg = argv[i];
    auto value = [&](void) -> std::string {
      if (i + 1 >= argc) throw Failure(arg + " needs a value");
      return argv[++i];
    };
    if (arg == "--behaviour") {
      options.behaviour = value();
    } else if (arg == "--until-pulldown") {
      options.until_pulldown = true;
    } else if (arg == "--noise-mv") {
      options.noise_v = number(value(), arg) * 1e-3;
      if (options.noise_v < 0) throw Failure("--noise-mv must not be negative");
    } else if (arg == "--seed") {
      double seed = number(value(), arg);
      if (seed != std::floor(seed) || seed < 0 || seed > 4294967295.0)
        throw Failure("--seed must be a whole number");
      options.seed = static_cast<uint32_t>(seed);
    } else {
      throw Failure("unknown option " + arg);
    }
  }
  if (options.behaviour.empty()) throw Failure("--behaviour FILE is required");
  return options;
}

int run(const Options& options) {
  Behaviour behaviour = read_behaviour(options.behaviour);
  if (!options.until_pulldown && !behaviour.has_mid)
    throw Failure("behaviour: the pull-down step needs mid_pullup_code, mid_minus_vref_v and mid_trip_v");
  Noise noise(options.noise_v, options.seed);

  auto context = std::make_unique<VerilatedContext>();
  auto cal = std::make_unique<Vzq_cal>(context.get());
  cal->clk = 0;
  cal->rst_n = 0;
  cal->start = 0;
  cal->zq_q = 0;
  cal->zq_qb = 1;
  cal->eval();

  long cycles = 0;
  long decisions = 0;
  bool clock_was_high = false;
  auto cycle = [&](void) {
    cal->clk = 1;
    cal->eval();
    cal->clk = 0;
    cal->eval();
    ++cycles;
  };

  for (int i = 0; i < 3; ++i) cycle();
  cal->rst_n = 1;
  cycle();
  cal->start = 1;
  cycle();
  cal->start = 0;

  while (!cal->done && !cal->timeout) {
    if (cycles > MAX_CYCLES) throw Failure("zq_cal neither finished nor timed out");
    if (options.until_pulldown && cal->zq_sel) {
      std::cout << "pullup_code = " << static_cast<int>(cal->zp) << "\n";
      return 0;
    }

    // the slicer decides within the cycle its clock rises in, and holds q
    bool clock_high = cal->zq_clk;
    if (clock_high && !clock_was_high) {
      if (!cal->zq_en) throw Failure("comparator clocked with the replica off");
      const Side* side = &behaviour.zq;
      int code = cal->zp;
      if (cal->zq_sel) {
        if (!behaviour.has_mid) throw Failure("behaviour: no pull-down table");
        if (cal->zp != behaviour.mid_pullup_code)
          throw Failure("pull-up copy at code " + std::to_string(cal->zp) + ", table measured at " +
                        std::to_string(behaviour.mid_pullup_code));
        side = &behaviour.mid;
        code = cal->zn;
      }
      double above = side->node[code] + noise.next();
      bool q = cal->zq_swap ? above < side->trip[1] : above > side->trip[0];
      cal->zq_q = q;
      cal->zq_qb = !q;
      ++decisions;
    }
    clock_was_high = clock_high;
    cycle();
  }

  if (options.until_pulldown) throw Failure("zq_cal ended before its pull-down step");
  if (cal->timeout) {
    std::cout << "timeout = 1\n";
    throw Failure("zq_cal timed out after " + std::to_string(cycles) + " cycles");
  }
  std::cout << "pcode = " << static_cast<int>(cal->pcode) << "\n";
  std::cout << "ncode = " << static_cast<int>(cal->ncode) << "\n";
  std::cout << "decisions = " << decisions << "\n";
  std::cout << "cycles = " << cycles << "\n";
  cal->final();
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    return run(parse_options(argc, argv));
  } catch (const Failure& failure) {
    std::cerr << "zcal-harness: " << failure.what() << "\n";
    return 1;
  }
}
