// dobbit-meas command line
#include "meas.hpp"

#include <cstdio>
#include <iostream>
#include <map>
#include <set>

namespace {

const char* usage =
    "usage: dobbit-meas COMMAND OPTIONS\n"
    "  prbs7  --count N [--seed S]\n"
    "  eye    --file F --signal NAME --vref NAME_OR_VOLTS --t0 T --ui UI --bits BITS\n"
    "  bits   --file F --threshold VOLTS [--expect SPEC...] [--expect-file PATH] [--list]\n"
    "  energy --file F --voltage NAME_OR_VOLTS --current NAME... --from T1 --to T2 --bits N\n"
    "  pwl    --bits BITS --t0 T --ui UI --edge TR --low V0 --high V1\n"
    "         [--hold-before V] [--hold-after V]\n";

struct UsageError : meas::Error {
    using meas::Error::Error;
};

// Each --option collects the words up to the next --option.
class Options {
public:
    Options(int argc, char** argv, const std::set<std::string>& known)
    {
        std::string current;
        for (int i = 2; i < argc; ++i) {
            std::string word = argv[i];
            if (word.rfind("--", 0) == 0) {
                current = word.substr(2);
                if (!known.count(current))
                    throw UsageError("unknown option --" + current);
                values_[current];
            } else if (current.empty()) {
                throw UsageError("'" + word + "' does not follow an option");
            } else {
                values_[current].push_back(word);
            }
        }
    }

    bool has(const std::string& name) const { return values_.count(name) != 0; }

    std::vector<std::string> list(const std::string& name) const
    {
        auto found = values_.find(name);
        return found == values_.end() ? std::vector<std::string>{} : found->second;
    }

    std::string text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw UsageError("missing --" + name);
        if (found->second.size() != 1)
            throw UsageError("--" + name + " takes exactly one value");
        return found->second.front();
    }

    double number(const std::string& name) const { return meas::parse_number(text(name), "--" + name); }

    std::optional<double> optional_number(const std::string& name) const
    {
        if (!has(name))
            return std::nullopt;
        return number(name);
    }

    long count(const std::string& name, long minimum) const
    {
        std::string value = text(name);
        std::size_t used = 0;
        long result = 0;
        try {
            result = std::stol(value, &used, 0);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used == 0 || used != value.size() || result < minimum)
            throw UsageError("--" + name + " must be a whole number of at least " +
                             std::to_string(minimum) + ", not '" + value + "'");
        return result;
    }

    void flag(const std::string& name) const
    {
        if (has(name) && !list(name).empty())
            throw UsageError("--" + name + " takes no value");
    }

private:
    std::map<std::string, std::vector<std::string>> values_;
};

void print(const char* name, double value)
{
    std::printf("%s = %.6g\n", name, value);
}

int run(int argc, char** argv)
{
    if (argc < 2)
        throw UsageError("no command");
    std::string command = argv[1];

    if (command == "prbs7") {
        Options options(argc, argv, {"count", "seed"});
        long count = options.count("count", 1);
        long seed = options.has("seed") ? options.count("seed", 1) : 0x7F;
        std::printf("%s\n", meas::prbs7(static_cast<std::size_t>(count), static_cast<unsigned>(seed)).c_str());
        return 0;
    }

    if (command == "eye") {
        Options options(argc, argv, {"file", "signal", "vref", "t0", "ui", "bits"});
        meas::Waveform wave = meas::Waveform::read(options.text("file"));
        meas::EyeResult result = meas::eye(wave, options.text("signal"), options.text("vref"),
                                           options.number("t0"), options.number("ui"),
                                           options.text("bits"));
        print("eye_mv", result.height_v * 1e3);
        print("eye_ui", result.width_ui);
        std::printf("eye_errors = %d\n", result.errors);
        return 0;
    }

    if (command == "bits") {
        Options options(argc, argv, {"file", "threshold", "expect", "expect-file", "list"});
        options.flag("list");
        std::vector<meas::Expectation> expected;
        for (const std::string& spec : options.list("expect"))
            expected.push_back(meas::parse_expectation(spec));
        if (options.has("expect-file"))
            for (const meas::Expectation& each : meas::read_expectations(options.text("expect-file")))
                expected.push_back(each);
        if (expected.empty())
            throw UsageError("no --expect or --expect-file given");

        meas::Waveform wave = meas::Waveform::read(options.text("file"));
        meas::CompareResult result = meas::compare_bits(wave, expected, options.number("threshold"));
        if (options.has("list"))
            for (const meas::Mismatch& miss : result.mismatches)
                std::fprintf(stderr, "mismatch %s@%.9g expected %d read %.4f V\n",
                             miss.expected.name.c_str(), miss.expected.time, miss.expected.bit,
                             miss.volts);
        std::printf("errors = %d\nbits = %d\n", result.errors, result.bits);
        return 0;
    }

    if (command == "energy") {
        Options options(argc, argv, {"file", "voltage", "current", "from", "to", "bits"});
        std::vector<std::string> currents = options.list("current");
        if (currents.empty())
            throw UsageError("missing --current");
        long bits = options.count("bits", 1);

        meas::Waveform wave = meas::Waveform::read(options.text("file"));
        double joules = meas::energy(wave, options.text("voltage"), currents,
                                     options.number("from"), options.number("to"));
        print("energy_pj", joules * 1e12);
        print("energy_pj_per_bit", joules * 1e12 / static_cast<double>(bits));
        return 0;
    }

    if (command == "pwl") {
        Options options(argc, argv, {"bits", "t0", "ui", "edge", "low", "high", "hold-before", "hold-after"});
        meas::PwlSpec spec;
        spec.bits = options.text("bits");
        spec.t0 = options.number("t0");
        spec.ui = options.number("ui");
        spec.edge = options.number("edge");
        spec.low = options.number("low");
        spec.high = options.number("high");
        spec.hold_before = options.optional_number("hold-before");
        spec.hold_after = options.optional_number("hold-after");
        std::fputs(meas::pwl_text(spec).c_str(), stdout);
        return 0;
    }

    throw UsageError("unknown command '" + command + "'");
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const UsageError& error) {
        std::cerr << "dobbit-meas: " << error.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "dobbit-meas: " << error.what() << "\n";
        return 1;
    }
}
