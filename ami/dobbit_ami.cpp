// IBIS-AMI entry points of the Dobbit DQ transmitter
#include <dlfcn.h>

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <limits>
#include <map>
#include <memory>
#include <new>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "tx_boost.hpp"

#define AMI_EXPORT extern "C" __attribute__((visibility("default")))

namespace {

// the typical column's file, as dobbit_tx.ami names it
const char* const default_params_file = "dobbit_tx_typ.txt";

// A code left out of the parameter string is taken from the trained codes that the parameter
// file records, so the library's defaults are those of the file it reads.
struct Settings {
    std::string params_file = default_params_file;
    std::optional<int> pullup, pulldown, release, pairs;
};

struct Model {
    std::string message;
    std::string params_out;
    std::unique_ptr<dobbit::Params> params;
    std::unique_ptr<dobbit_ami::BoostedStimulus> tx;
};

// parameter string

std::vector<std::string> tokens(const std::string& text)
{
    std::vector<std::string> out;
    std::size_t i = 0;
    while (i < text.size()) {
        char c = text[i];
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
        } else if (c == '(' || c == ')') {
            out.push_back(std::string(1, c));
            ++i;
        } else if (c == '"') {
            std::size_t end = text.find('"', i + 1);
            if (end == std::string::npos)
                throw std::runtime_error("AMI parameter string has an unclosed quote");
            out.push_back(text.substr(i, end - i + 1));
            i = end + 1;
        } else {
            std::size_t end = i;
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) &&
                   text[end] != '(' && text[end] != ')' && text[end] != '"')
                ++end;
            out.push_back(text.substr(i, end - i));
            i = end;
        }
    }
    return out;
}

// Leaves of (root (name value) (branch (name value)) ...), each by its own name
void read_node(const std::vector<std::string>& words, std::size_t& at,
               std::map<std::string, std::string>& leaves, bool root)
{
    auto expect_more = [&]() {
        if (at >= words.size())
            throw std::runtime_error("AMI parameter string ends inside a group");
    };
    expect_more();
    if (words[at] != "(")
        throw std::runtime_error("AMI parameter string: expected '(' at '" + words[at] + "'");
    ++at;
    expect_more();
    std::string name = words[at++];
    if (name == "(" || name == ")" || name[0] == '"')
        throw std::runtime_error("AMI parameter string: a group has no name");

    std::string value;
    bool branch = false;
    for (;;) {
        expect_more();
        if (words[at] == ")") {
            ++at;
            break;
        }
        if (words[at] == "(") {
            read_node(words, at, leaves, false);
            branch = true;
            continue;
        }
        value += (value.empty() ? "" : " ") + words[at++];
    }
    if (root || branch)
        return;
    if (value.empty())
        throw std::runtime_error("AMI parameter " + name + " has no value");
    if (leaves.count(name))
        throw std::runtime_error("AMI parameter " + name + " is given twice");
    leaves[name] = value;
}

int integer(const std::string& name, const std::string& text)
{
    errno = 0;
    char* end = nullptr;
    long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0' || errno != 0 || value < std::numeric_limits<int>::min() ||
        value > std::numeric_limits<int>::max())
        throw std::runtime_error("AMI parameter " + name + " must be an integer, got '" + text + "'");
    return static_cast<int>(value);
}

// The IBIS reserved names start with a capital letter and are passed over. A lower-case name
// that this model does not know fails, because a misspelt code would otherwise be dropped.
Settings settings_from(const std::string& text)
{
    std::vector<std::string> words = tokens(text);
    std::map<std::string, std::string> leaves;
    std::size_t at = 0;
    if (!words.empty()) {
        read_node(words, at, leaves, true);
        if (at != words.size())
            throw std::runtime_error("AMI parameter string goes on after its root group");
    }

    Settings settings;
    for (const auto& [name, value] : leaves) {
        if (name == "params_file") {
            if (value.size() < 2 || value.front() != '"' || value.back() != '"')
                throw std::runtime_error("AMI parameter params_file must be a quoted string, got " + value);
            settings.params_file = value.substr(1, value.size() - 2);
        } else if (name == "pullup_code") {
            settings.pullup = integer(name, value);
        } else if (name == "pulldown_code") {
            settings.pulldown = integer(name, value);
        } else if (name == "release_code") {
            settings.release = integer(name, value);
        } else if (name == "boost_pairs") {
            settings.pairs = integer(name, value);
        } else if (!std::isupper(static_cast<unsigned char>(name[0]))) {
            throw std::runtime_error("unknown AMI parameter " + name);
        }
    }
    if (settings.params_file.empty())
        throw std::runtime_error("AMI parameter params_file is empty");
    return settings;
}

int recorded_code(const dobbit::ParamFile& file, const std::string& name, const std::string& parameter)
{
    if (!file.has(name))
        throw dobbit::ParamError(file.origin() + " records no " + name + ", so " + parameter + " must be given");
    double value = file.number(name);
    if (value != std::floor(value) || value < 0.0 || value > 255.0)
        throw dobbit::ParamError(file.origin() + ": " + name + " must be a code, got " + file.text(name));
    return static_cast<int>(value);
}

// The trained codes are left out of what the model's reader sees, because it warns on stderr
// about every name it does not read.
dobbit::ParamFile block_figures(const dobbit::ParamFile& file)
{
    dobbit::ParamFile figures = dobbit::ParamFile::parse("", file.origin());
    for (const std::string& name : file.names())
        if (name.rfind("trained_", 0) != 0)
            figures.set(name, file.text(name));
    return figures;
}

// The file records the pair mask that the logic sets, and the driver takes the number of pairs
dobbit_ami::TxCodes codes_from(const Settings& settings, const dobbit::ParamFile& file)
{
    dobbit_ami::TxCodes codes;
    codes.pullup = settings.pullup ? *settings.pullup : recorded_code(file, "trained_pcode", "pullup_code");
    codes.pulldown = settings.pulldown ? *settings.pulldown : recorded_code(file, "trained_ncode", "pulldown_code");
    codes.release = settings.release ? *settings.release : recorded_code(file, "trained_release", "release_code");
    codes.pairs = settings.pairs ? *settings.pairs
                                 : __builtin_popcount(recorded_code(file, "trained_pairs", "boost_pairs") & 0xF);
    return codes;
}

std::string library_folder()
{
    Dl_info info;
    if (dladdr(reinterpret_cast<void*>(&settings_from), &info) == 0 || info.dli_fname == nullptr)
        return ".";
    std::string path = info.dli_fname;
    std::size_t slash = path.rfind('/');
    return slash == std::string::npos ? "." : path.substr(0, slash);
}

// a relative name is taken from the library's own folder, where the model's files are shipped
std::string params_path(const std::string& name)
{
    return name[0] == '/' ? name : library_folder() + "/" + name;
}

std::string number(double value)
{
    std::ostringstream out;
    out.precision(5);
    out << value;
    return out.str();
}

std::string summary(const dobbit::Params& params, const std::string& path, const dobbit_ami::TxCodes& codes,
                    const dobbit_ami::Boost& boost, double bit_time_ps)
{
    std::string text = "dobbit_tx: " + params.corner + " from " + path + ", pull-up code " +
                       std::to_string(codes.pullup) + ", pull-down code " + std::to_string(codes.pulldown) +
                       ", release code " + std::to_string(codes.release) + ", " +
                       std::to_string(codes.pairs) + " boost pairs, boost " + number(boost.up) +
                       " pull-up and " + number(boost.down) + " pull-down";
    if (boost.width_ps < 0.0)
        return text + ", held to the next edge, so the impulse response is scaled by " +
               number(0.5 * (boost.up + boost.down));
    text += " for " + number(boost.width_ps) + " ps";
    if (boost.width_ps > bit_time_ps)
        text += "; the boost outlasts a bit, so the impulse response holds the linear part for runs "
                "of at least the boost width, and GetWave the driver itself";
    return text;
}

void fill_nan(double* wave, long size)
{
    for (long i = 0; wave && i < size; ++i)
        wave[i] = std::numeric_limits<double>::quiet_NaN();
}

}  // namespace

AMI_EXPORT long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval,
                         double bit_time, char* AMI_parameters_in, char** AMI_parameters_out,
                         void** AMI_memory_handle, char** msg)
{
    if (AMI_memory_handle == nullptr) {
        if (msg)
            *msg = const_cast<char*>("dobbit_tx: AMI_Init was given no memory handle");
        return 0;
    }
    Model* model = new (std::nothrow) Model;
    *AMI_memory_handle = model;
    if (model == nullptr)
        return 0;
    model->params_out = "(dobbit_tx)";
    bool ok = false;
    try {
        if (!(sample_interval > 0.0) || !(bit_time > 0.0))
            throw std::runtime_error("sample_interval and bit_time must be positive");
        if (row_size < 0 || aggressors < 0)
            throw std::runtime_error("row_size and aggressors must not be negative");
        Settings settings = settings_from(AMI_parameters_in ? AMI_parameters_in : "");

        std::string path = params_path(settings.params_file);
        dobbit_ami::TxCodes codes;
        try {
            dobbit::ParamFile file = dobbit::ParamFile::read(path);
            model->params = std::make_unique<dobbit::Params>(dobbit::Params::from(block_figures(file)));
            codes = codes_from(settings, file);
        } catch (const dobbit::ParamError& error) {
            throw std::runtime_error(std::string(error.what()) + " (params_file \"" + settings.params_file +
                                     "\", a relative name is taken from " + library_folder() + ")");
        }
        dobbit_ami::check_codes(codes);
        double sample_ps = sample_interval * 1e12;
        model->tx = std::make_unique<dobbit_ami::BoostedStimulus>(*model->params, codes, sample_ps);

        const dobbit_ami::Boost& boost = model->tx->boost();
        if (impulse_matrix)
            for (long row = 0; row <= aggressors; ++row)
                dobbit_ami::apply_linear_part(boost, sample_ps, impulse_matrix + row * row_size, row_size);
        model->message = summary(*model->params, path, codes, boost, bit_time * 1e12);
        ok = true;
    } catch (const std::exception& error) {
        model->message = std::string("dobbit_tx: ") + error.what();
        model->tx.reset();
    }

    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char*>(model->params_out.c_str());
    if (msg)
        *msg = const_cast<char*>(model->message.c_str());
    return ok ? 1 : 0;
}

// A model whose AMI_Init failed fills the wave with NaN, so that no caller can take it for a
// waveform.
AMI_EXPORT long AMI_GetWave(double* wave, long wave_size, double* clock_times, char** AMI_parameters_out,
                            void* AMI_memory)
{
    Model* model = static_cast<Model*>(AMI_memory);
    if (clock_times)
        clock_times[0] = -1.0;
    if (model && AMI_parameters_out)
        *AMI_parameters_out = const_cast<char*>(model->params_out.c_str());
    if (!model || !model->tx || !wave || wave_size < 0) {
        fill_nan(wave, wave_size);
        return 0;
    }
    try {
        model->tx->process(wave, wave_size);
    } catch (const std::exception& error) {
        model->message = std::string("dobbit_tx: ") + error.what();
        fill_nan(wave, wave_size);
        return 0;
    }
    return 1;
}

AMI_EXPORT long AMI_Close(void* AMI_memory)
{
    delete static_cast<Model*>(AMI_memory);
    return 1;
}
