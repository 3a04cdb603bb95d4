// Block figures of one corner, read from params.txt
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace dobbit {

class ParamError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Raw name = value lines, every value kept as its list of numbers
class ParamFile {
public:
    static ParamFile read(const std::string& path);
    static ParamFile parse(const std::string& text, const std::string& origin);

    bool has(const std::string& name) const;
    std::vector<std::string> names() const;
    const std::string& origin() const { return origin_; }

    // adds a name or replaces its value
    void set(const std::string& name, const std::string& value);
    const std::string& text(const std::string& name) const;
    double number(const std::string& name) const;
    std::vector<double> numbers(const std::string& name) const;

private:
    std::string origin_;
    std::map<std::string, std::string> values_;
};

// One table measured at a few codes: x strictly increasing
struct Table {
    std::vector<double> x;
    std::vector<double> y;
};

struct Params {
    std::string corner;
    double vdd = 0.0;
    double temp = 0.0;

    Table leg_pullup;     // code -> ohm, one leg
    Table leg_pulldown;
    double drv_rise_ps = 0.0;
    double drv_fall_ps = 0.0;
    double tx_latency_ps = 0.0;
    std::vector<double> boost_width_ps;   // by release code, -1 where the release never came
    double boost_on_ps = 0.0;
    double relring_period_ps = 0.0;
    double padmon_delay_ps = 0.0;

    double slicer_clk_to_q_ps = 0.0;
    double slicer_setup_ps = 0.0;
    double slicer_hold_ps = 0.0;
    double rx_data_delay_ps = 0.0;
    Table dly;            // code -> ps, DQS pad to outa
    double outb_delay_ps = 0.0;
    double clk4_delay_ps = 0.0;
    double clk4d_delay_ps = 0.0;
    double deser_clk_to_q_ps = 0.0;
    Table vref_rx;        // code -> V

    double chan_dt_ps = 0.0;
    std::vector<double> write_step_far;
    std::vector<double> read_step_near;

    double energy_write_pj_per_bit = 0.0;
    double energy_read_pj_per_bit = 0.0;

    // Not in every file: ckdiv delay from ck0 to clk200, zero when absent
    double ckdiv_delay_ps = 0.0;
    bool ckdiv_delay_measured = false;

    static Params from(const ParamFile& file);
    static Params read(const std::string& path) { return from(ParamFile::read(path)); }
};

}  // namespace dobbit
