// Unit tests of the link model's equations
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "analog.hpp"
#include "params.hpp"
#include "stateye.hpp"

using namespace dobbit;

namespace {

int passed = 0, failed = 0;

void check(bool ok, const std::string& what)
{
    if (ok) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s\n", what.c_str());
    }
}

void near(double got, double want, double tolerance, const std::string& what)
{
    bool ok = std::abs(got - want) <= tolerance;
    if (!ok)
        std::printf("  %s: got %.6g, want %.6g +- %.3g\n", what.c_str(), got, want, tolerance);
    check(ok, what);
}

bool throws(const std::function<void()>& body, const std::string& fragment)
{
    try {
        body();
    } catch (const ParamError& error) {
        if (std::string(error.what()).find(fragment) != std::string::npos)
            return true;
        std::printf("  error '%s' does not name '%s'\n", error.what(), fragment.c_str());
        return false;
    }
    return false;
}

// RC low-pass step response, 1 ps samples
std::vector<double> rc_step(double tau_ps, int samples)
{
    std::vector<double> step(samples);
    for (int i = 0; i < samples; ++i)
        step[i] = 1.0 - std::exp(-i / tau_ps);
    return step;
}

// a step that arrives exactly delay_ps late, 1 ps samples
std::vector<double> delayed_step(int delay_ps, int samples)
{
    std::vector<double> step(samples, 1.0);
    std::fill(step.begin(), step.begin() + delay_ps, 0.0);
    return step;
}

// a file that passes, built from lines so that a test can drop or spoil one
std::vector<std::string> good_lines()
{
    std::string flat;
    for (int i = 0; i < 20; ++i)
        flat += " 0.5";
    return {
        "# test parameters",
        "corner = tt_25c_1v80", "vdd = 1.8", "temp = 25",
        "leg_codes = 0 32 63", "leg_pullup_ohm = 330 200 145", "leg_pulldown_ohm = 320 195 140",
        "drv_rise_ps = 85", "drv_fall_ps = 88", "tx_latency_ps = 5563",
        "release_codes = 0 1 2 3 4 5 6 7", "boost_width_ps = 400 450 500 550 600 650 700 -1",
        "boost_on_ps = 150", "relring_period_ps = 2400", "padmon_delay_ps = 103",
        "slicer_clk_to_q_ps = 150", "slicer_setup_ps = 20", "slicer_hold_ps = 10",
        "rx_data_delay_ps = 400", "dly_codes = 0 8 16 127", "dly_delay_ps = 100 150 140 1300",
        "outb_delay_ps = 312", "clk4_delay_ps = 150", "clk4d_delay_ps = 700",
        "deser_clk_to_q_ps = 120", "vref_codes = 0 31", "vref_rx_v = 0.612 1.17",
        "chan_dt_ps = 5", "write_step_far =" + flat, "read_step_near =" + flat,
        "energy_write_pj_per_bit = 9", "energy_read_pj_per_bit = 22.5",
    };
}

std::string join(const std::vector<std::string>& lines)
{
    std::string text;
    for (const auto& line : lines)
        text += line + "\n";
    return text;
}

Params parse(const std::vector<std::string>& lines)
{
    return Params::from(ParamFile::parse(join(lines), "test"));
}

std::vector<std::string> without(const std::string& name)
{
    std::vector<std::string> out;
    for (const auto& line : good_lines())
        if (line.rfind(name + " ", 0) != 0)
            out.push_back(line);
    return out;
}

std::vector<std::string> replaced(const std::string& name, const std::string& line)
{
    std::vector<std::string> out = without(name);
    out.push_back(line);
    return out;
}

}  // namespace

int main()
{
    // step through a known RC (tau = 100 ps), edge of almost no ramp at t = 1000
    {
        const double tau = 100.0;
        EdgeResponse edge(rc_step(tau, 3000), 1.0, 0.0, 0.0, 1.0);
        Line line(edge, edge, 0.2);
        line.step(1000.0, 1.0);
        near(line(990.0), 0.2, 1e-9, "RC: nothing before the edge");
        near(line(1000.0 + tau), 0.2 + 1.0 - std::exp(-1.0), 2e-3, "RC: 63% at one tau");
        near(line(1000.0 + 3 * tau), 0.2 + 1.0 - std::exp(-3.0), 2e-3, "RC: 95% at three tau");
        near(line.crossing(1000.0, 1400.0, 0.7), 1000.0 + tau * std::log(2.0), 0.5,
             "RC: half-way crossing at tau ln 2");
        line.step(2000.0, -1.0);
        near(line(2000.0 + tau), 0.2 + std::exp(-1.0) - std::exp(-11.0), 2e-3, "RC: falling edge superposed");
        near(line.crossing(2000.0, 2400.0, 0.7), 2000.0 + tau * std::log(2.0), 0.5,
             "RC: falling crossing, same delay");
        check(line.crossing(1200.0, 1300.0, 0.7) < 0.0, "RC: no crossing where the level is not passed");
        double before = line(6000.0);
        line.forget_before(6000.0);
        near(line(6000.0), before, 1e-6, "RC: settled edges folded without a change");

        // a 200 ps ramp into the same RC, seen at the end of the ramp (tau = +T/2)
        EdgeResponse ramp(rc_step(tau, 3000), 1.0, 0.0, 200.0, 1.0);
        near(ramp(100.0), (200.0 - tau * (1.0 - std::exp(-2.0))) / 200.0, 2e-3, "RC: ramp of 200 ps");
        near(ramp(-100.0), 0.0, 1e-9, "RC: ramp starts at -T/2");

        // the reference ramp of the measured step is taken out: a 10 ps reference shifts by 5 ps
        EdgeResponse shifted(rc_step(tau, 3000), 1.0, 10.0, 0.0, 1.0);
        near(shifted(tau - 5.0), 1.0 - std::exp(-1.0), 2e-3, "RC: reference ramp centred");
    }

    // boosted edge against the formula, on a flat unit channel: the far pad sees 2 x 0.5 x u = u
    {
        std::vector<std::string> lines = replaced("leg_pullup_ohm", "leg_pullup_ohm = 200 200 200");
        lines = [&] {
            std::vector<std::string> out;
            for (auto& line : lines)
                out.push_back(line.rfind("leg_pulldown_ohm", 0) == 0 ? "leg_pulldown_ohm = 240 240 240" : line);
            return out;
        }();
        Params p = parse(lines);
        std::vector<double> flat(40, 0.5);
        EdgeResponse edge(flat, 5.0, 0.0, 0.0, 2.0);
        TxDriver driver(p, Line(edge, edge, 0.9), true);
        driver.set_codes(32, 32, 4, 2);    // 500 ps boost

        double rm_up = 200.0 / 4, rm_down = 240.0 / 4, rb_up = 200.0 / 12;
        double u_low = -0.9 * z0_ohm / (z0_ohm + rm_down);
        double u_high = 0.9 * z0_ohm / (z0_ohm + rm_up);
        double u_boost = u_high * (z0_ohm + rm_up) / (z0_ohm + rb_up);
        driver.enable(0.0, 1);
        driver.boost_enable(0.0, 1);
        driver.bit(1000.0, 0);
        driver.bit(2000.0, 1);
        driver.bit(3000.0, 1);
        driver.commit(1e9);
        const Line& line = driver.line();
        near(line(1500.0), 0.9 + u_low, 1e-6, "boost: main pull-down level, no boost without an edge");
        near(line(2250.0), 0.9 + u_boost, 1e-6, "boost: (z0+Rm)/(z0+Rb) times the step while boosted");
        near(u_boost, 0.9 * z0_ohm / (z0_ohm + rb_up), 1e-9, "boost: equals the launch of the boosted source");
        near(line(2600.0), 0.9 + u_high, 1e-6, "boost: released after the width of the release code");
        near(line(3300.0), 0.9 + u_high, 1e-6, "boost: a repeated bit is no edge");

        // release code 7 has no measured release: the boost holds until the next edge
        TxDriver held(p, Line(edge, edge, 0.9), true);
        held.set_codes(32, 32, 4, 7);
        held.enable(0.0, 1);
        held.boost_enable(0.0, 1);
        held.bit(1000.0, 1);
        held.bit(3000.0, 0);
        held.commit(1e9);
        near(held.line()(2900.0), 0.9 + u_boost, 1e-6, "boost: held without a release");
        check(held.line()(3100.0) < 0.9 - 0.9 * z0_ohm / (z0_ohm + rm_down) - 1e-3,
              "boost: the next edge is boosted low");

        TxDriver off(p, Line(edge, edge, 0.9), true);
        off.set_codes(32, 32, 4, 2);
        off.enable(0.0, 1);
        off.bit(1000.0, 1);
        off.commit(1e9);
        near(off.line()(1100.0), 0.9 + u_high, 1e-6, "boost: nothing while en is low");
    }

    // strobe delay between measured codes, a falling step kept
    {
        DelayLine line(Table{{0, 8, 16, 127}, {100, 150, 140, 1300}});
        near(line.delay_ps(4), 125.0, 1e-9, "dly: midway between codes 0 and 8");
        near(line.delay_ps(8), 150.0, 1e-9, "dly: measured code exact");
        near(line.delay_ps(12), 145.0, 1e-9, "dly: non-monotonic step kept");
        check(line.delay_ps(16) < line.delay_ps(8), "dly: code 16 below code 8 as measured");
        near(line.delay_ps(127), 1300.0, 1e-9, "dly: last code");
        check(throws([&] { line.delay_ps(128); }, "128"), "dly: code 128 refused");
        check(throws([&] { line.delay_ps(-1); }, "-1"), "dly: code -1 refused");
    }

    // legs add conductance, so the midpoint is not the mean of the resistances
    {
        Table legs{{0, 63}, {400, 100}};
        near(leg_ohm(legs, 0), 400.0, 1e-9, "legs: code 0");
        near(leg_ohm(legs, 63), 100.0, 1e-9, "legs: code 63");
        near(leg_ohm(legs, 21), 200.0, 1e-9, "legs: conductance interpolated, not resistance");
    }

    // calibration comparator
    {
        Params p = parse(good_lines());
        ZqComparator zq(p);
        zq.set_rzq(200.0);
        near(zq.node_v(false, 32, 0), 0.9, 1e-9, "zq: matched leg gives vdd/2");
        check(zq.node_v(false, 40, 0) > 0.9, "zq: more pull-up code, higher node");
        check(zq.decide(false, false, 40, 0) && !zq.decide(false, true, 40, 0), "zq: swap inverts the decision");
        check(!zq.decide(false, false, 24, 0) && zq.decide(false, true, 24, 0), "zq: low code reads below");
        zq.set_offset(0.01);
        check(zq.decide(false, false, 32, 0) && zq.decide(false, true, 32, 0),
              "zq: an offset stays with the inputs, so both orders read high at the match");
        near(zq.node_v(true, 32, 32), 1.8 * 195.0 / (200.0 + 195.0), 1e-9, "zq: mid node of pull-up and pull-down");
        check(zq.node_v(true, 32, 40) < zq.node_v(true, 32, 24), "zq: more pull-down code, lower mid node");
        zq.set_rzq(0.0);
        near(zq.node_v(false, 0, 0), 1.8, 1e-9, "zq: no resistor, node at vdd");
    }

    // parameter file
    {
        Params p = parse(good_lines());
        near(p.vdd, 1.8, 0.0, "params: vdd read");
        check(p.boost_width_ps[7] == -1.0 && p.dly.y[2] == 140.0, "params: tables read");
        near(vref_rx_v(p, 16), 0.612 + (1.17 - 0.612) * 16 / 31, 1e-9, "params: vref interpolated");
        check(throws([] { parse(without("drv_rise_ps")); }, "drv_rise_ps is missing"), "params: missing name fails");
        check(throws([] { parse(replaced("drv_rise_ps", "drv_rsie_ps = 85")); }, "drv_rise_ps is missing (names the model does not read: drv_rsie_ps)"),
              "params: garbled name fails");
        check(throws([] { parse(replaced("drv_rise_ps", "drv_rise_ps = 85ps")); }, "85ps"),
              "params: number with a unit fails");
        check(throws([] { parse(replaced("vdd", "vdd 1.8")); }, "expected 'name = value'"),
              "params: line without '=' fails");
        check(throws([] { parse(replaced("vdd", "vdd = ")); }, "vdd has no value"), "params: empty value fails");
        check(throws([] { auto l = good_lines(); l.push_back("vdd = 1.9"); parse(l); }, "given twice"),
              "params: repeated name fails");
        check(throws([] { parse(replaced("dly_delay_ps", "dly_delay_ps = 100 150 140")); }, "dly_codes has 4"),
              "params: table lengths must agree");
        check(throws([] { parse(replaced("dly_codes", "dly_codes = 0 16 8 127")); }, "increase"),
              "params: codes must increase");
        check(throws([] { parse(replaced("boost_width_ps", "boost_width_ps = 400 450")); }, "8 entries"),
              "params: boost table must cover the 8 release codes");
        check(throws([] { parse(replaced("tx_latency_ps", "tx_latency_ps = -5")); }, "positive"),
              "params: negative latency fails");
        check(throws([] { ParamFile::read("/nonexistent/params.txt"); }, "cannot open"), "params: missing file fails");
    }

    // Gaussian tail
    {
        near(log10_q(0.0), std::log10(0.5), 1e-9, "Q(0) = 0.5");
        near(log10_q(7.034), -12.0, 0.01, "Q(7.03) = 1e-12");
        near(log10_q(25.01) - log10_q(24.99), -25.0 * 0.02 / std::log(10.0), 0.005,
             "Q continuous where the tail formula takes over");
        check(log10_q(40.0) < log10_q(30.0), "Q falls in the far tail");
    }

    // statistical eye against closed forms
    {
        auto q = [](double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); };
        auto grid = [](double reach, double step) {
            std::vector<double> offsets;
            for (double t = -reach; t <= reach + 1e-9; t += step)
                offsets.push_back(t);
            return offsets;
        };
        const double sv = 2e-3, st = 10.0;
        const std::vector<double> offsets = grid(300.0, 5.0);

        std::vector<double> flat(offsets.size(), 10e-3);
        near(stat_eye_log10(offsets, flat, sv, st), std::log10(q(5.0)), 0.01, "stat eye: flat top, Q(m / sigma_v)");
        near(stat_eye_log10(offsets, flat, 2.0 * sv, st), std::log10(q(2.5)), 0.01,
             "stat eye: flat top at twice the noise");
        near(stat_eye_log10(offsets, flat, sv, st, 0.0, -4e-3), std::log10(q(3.0)), 0.01,
             "stat eye: a margin shift of -4 mV");

        // m0 + s tau gives Q(m0 / sqrt(sigma_v^2 + s^2 sigma_t^2))
        const double m0 = 50e-3, slope = 1e-3;
        const double sigma = std::sqrt(sv * sv + slope * slope * st * st);
        std::vector<double> rising, falling;
        for (double t : offsets) {
            rising.push_back(m0 + slope * t);
            falling.push_back(m0 - slope * t);
        }
        near(stat_eye_log10(offsets, rising, sv, st), std::log10(q(m0 / sigma)), 0.02, "stat eye: linear edge");
        near(stat_eye_log10(offsets, rising, sv, 2.0 * st), std::log10(q(m0 / std::sqrt(sv * sv + 4e-4))), 0.02,
             "stat eye: linear edge at twice the jitter");
        near(stat_eye_log10(offsets, rising, sv, st, 10.0), std::log10(q((m0 + 10.0 * slope) / sigma)), 0.02,
             "stat eye: rising edge sampled 10 ps late");
        near(stat_eye_log10(offsets, falling, sv, st, 10.0), std::log10(q((m0 - 10.0 * slope) / sigma)), 0.02,
             "stat eye: falling edge sampled 10 ps late");

        // a step from +M to -M at d, sampled at 10 ps, with almost no noise: Q((d - 10 ps) / sigma_t)
        auto step_at = [&](double d, bool closes_late) {
            std::vector<double> at, margins;
            for (double t : offsets) {
                if (std::abs(t - d) < 1.0)
                    continue;
                at.push_back(t);
                margins.push_back((t < d) == closes_late ? 0.1 : -0.1);
            }
            at.insert(std::upper_bound(at.begin(), at.end(), d - 1e-3), {d - 1e-3, d + 1e-3});
            std::size_t k = std::upper_bound(at.begin(), at.end(), d - 1e-3) - at.begin() - 1;
            margins.insert(margins.begin() + k, {closes_late ? 0.1 : -0.1, closes_late ? -0.1 : 0.1});
            return std::make_pair(at, margins);
        };
        auto late = step_at(40.0, true);
        near(stat_eye_log10(late.first, late.second, 1e-5, st, 10.0), std::log10(q(3.0)), 0.01,
             "stat eye: edge 3 sigma after the sampling point");
        auto far = step_at(70.0, true);
        near(stat_eye_log10(far.first, far.second, 1e-5, st, 10.0), std::log10(q(6.0)), 0.01,
             "stat eye: edge 6 sigma after the sampling point");
        auto early = step_at(-40.0, false);
        near(stat_eye_log10(early.first, early.second, 1e-5, st, 10.0), std::log10(q(5.0)), 0.01,
             "stat eye: edge 5 sigma before the sampling point");

        // jitter beyond a scan of exactly +-6 sigma counts as an error: 2 Q(6)
        std::vector<double> short_scan = grid(60.0, 5.0);
        near(stat_eye_log10(short_scan, std::vector<double>(short_scan.size(), 0.5), sv, st),
             std::log10(2.0 * q(6.0)), 0.01, "stat eye: jitter beyond the scan is an error");

        auto refused = [](const std::function<void()>& body) {
            try {
                body();
            } catch (const StatEyeError&) {
                return true;
            }
            return false;
        };
        std::vector<double> nan_margin = flat, nan_offset = offsets, backwards = offsets;
        nan_margin[7] = std::nan("");
        nan_offset[7] = std::nan("");
        std::swap(backwards[7], backwards[8]);
        check(refused([] { stat_eye_log10({}, {}, 2e-3, 10.0); }), "stat eye: empty scan refused");
        check(refused([&] { stat_eye_log10(offsets, std::vector<double>(3, 0.1), sv, st); }),
              "stat eye: margins and offsets of different lengths refused");
        check(refused([&] { stat_eye_log10(offsets, nan_margin, sv, st); }), "stat eye: NaN margin refused");
        check(refused([&] { stat_eye_log10(nan_offset, flat, sv, st); }), "stat eye: NaN offset refused");
        check(refused([&] { stat_eye_log10(backwards, flat, sv, st); }), "stat eye: offsets out of order refused");
        check(refused([&] { stat_eye_log10(offsets, flat, -sv, st); }), "stat eye: negative sigma_v refused");
        check(refused([&] { stat_eye_log10(offsets, flat, sv, -st); }), "stat eye: negative sigma_t refused");
        check(refused([&] { stat_eye_log10(offsets, flat, sv, 0.0); }), "stat eye: zero sigma_t refused");
        check(refused([&] { stat_eye_log10(offsets, flat, sv, std::nan("")); }), "stat eye: NaN sigma_t refused");
        check(refused([&] { stat_eye_log10(grid(55.0, 5.0), std::vector<double>(23, 0.1), sv, st); }),
              "stat eye: a scan short of 6 sigma refused");
        check(refused([&] { stat_eye_log10(offsets, flat, sv, st, 250.0); }),
              "stat eye: a phase within 6 sigma of the scan's end refused");
        check(refused([&] { stat_eye_log10(offsets, flat, sv, st, std::nan("")); }), "stat eye: NaN phase refused");
    }

    // crossings on a grid, in order and with their direction
    {
        EdgeResponse edge(rc_step(100.0, 3000), 1.0, 0.0, 0.0, 1.0);
        Line line(edge, edge, 0.2);
        line.step(1000.0, 1.0);
        line.step(2000.0, -1.0);
        auto found = line.crossings(900.0, 2600.0, 0.7, strobe_scan_step_ps);
        check(found.size() == 2, "crossings: one rise and one fall");
        if (found.size() == 2) {
            near(found[0].t_ps, 1000.0 + 100.0 * std::log(2.0), 0.5, "crossings: rise at tau ln 2");
            near(found[1].t_ps, 2000.0 + 100.0 * std::log(2.0), 0.5, "crossings: fall at tau ln 2");
            check(found[0].direction == 1 && found[1].direction == -1, "crossings: directions");
        }
        check(line.crossings(1200.0, 1900.0, 0.7, strobe_scan_step_ps).empty(), "crossings: none on the high level");
        bool refused = false;
        try {
            line.crossings(900.0, 2600.0, 0.7, 0.0);
        } catch (const std::invalid_argument&) {
            refused = true;
        }
        check(refused, "crossings: a zero step refused");
    }

    // Steady toggling through an RC of 400 ps crosses tau ln(1 + tanh(UI / 2 tau)) after each
    // edge, 201 ps, well before the step's 50% point at 277 ps.
    {
        const double tau = 400.0;
        EdgeResponse edge(rc_step(tau, 8000), 1.0, 0.0, 0.0, 1.0);
        CrossDelay delay = toggle_cross_delay(Line(edge, edge, 0.9)).value_or(CrossDelay{});
        double want = tau * std::log(1.0 + std::tanh(ui_ps / (2.0 * tau)));
        near(delay.rise_ps, want, 0.5, "toggle delay: RC rising edges");
        near(delay.fall_ps, want, 0.5, "toggle delay: RC falling edges");

        // rising and falling edges on their own pure delays must not be swapped
        EdgeResponse rise(delayed_step(100, 2000), 1.0, 0.0, 0.0, 1.0);
        EdgeResponse fall(delayed_step(150, 2000), 1.0, 0.0, 0.0, 1.0);
        CrossDelay split = toggle_cross_delay(Line(rise, fall, 0.9)).value_or(CrossDelay{});
        near(split.rise_ps, 99.5, 0.1, "toggle delay: rising edge's own delay");
        near(split.fall_ps, 149.5, 0.1, "toggle delay: falling edge's own delay");
        near(split.of(1) - split.of(0), -50.0, 0.1, "toggle delay: of() picks the direction");

        EdgeResponse dead(std::vector<double>(2000, 0.0), 1.0, 0.0, 0.0, 1.0);
        check(!toggle_cross_delay(Line(dead, dead, 0.9)).has_value(), "toggle delay: none through a dead channel");
        // an RC so slow that the toggles never reach the rest level again
        EdgeResponse slow(rc_step(40000.0, 8000), 1.0, 0.0, 0.0, 1.0);
        Line tilted(slow, slow, 0.9);
        tilted.step(-100.0, -5.0);
        check(!toggle_cross_delay(tilted).has_value(), "toggle delay: none where the line stays below rest");
    }

    // strobe windows on a line of pure 100 ps delay: edges every UI from 1000 ps, rising first
    {
        EdgeResponse edge(delayed_step(100, 2000), 1.0, 0.0, 0.0, 1.0);
        const double level = 0.9;
        auto toggled = [&](const std::vector<double>& times) {
            Line line(edge, edge, level);
            line.step(0.0, -0.5);
            for (std::size_t k = 0; k < times.size(); ++k)
                if (times[k] >= 0.0)
                    line.step(times[k], k % 2 ? -1.0 : 1.0);
            return line;
        };
        auto searched = [&](const Line& line, int bits) {
            StrobeWindows windows;
            std::vector<StrobeWindows::Found> all;
            for (int k = 0; k < bits; ++k)
                for (const auto& found : windows.search(line, 1100.0 + k * ui_ps, level, k % 2 == 0, k, 7))
                    all.push_back(found);
            return all;
        };
        std::vector<double> nominal;
        for (int k = 0; k < 8; ++k)
            nominal.push_back(1000.0 + k * ui_ps);

        auto found = searched(toggled(nominal), 8);
        bool labelled = found.size() == 8;
        for (std::size_t k = 0; labelled && k < found.size(); ++k)
            labelled = found[k].index == static_cast<int>(k) && found[k].level == (k % 2 == 0) &&
                       found[k].tag == 7 && std::abs(found[k].t_ps - (1099.5 + k * ui_ps)) < 0.5;
        check(labelled, "windows: every edge once, at its time, with its bit");

        // bit 2 rises 0.6 UI late, past its own window, and keeps its label in the next one
        auto late = nominal;
        late[2] += 0.6 * ui_ps;
        found = searched(toggled(late), 8);
        check(found.size() == 8 && found[2].index == 2 && found[2].level == 1 && found[3].index == 3,
              "windows: a late edge keeps its bit");

        // bits 2 and 3 never arrive: bit 4 takes its own label, not theirs
        auto missing = nominal;
        missing[2] = missing[3] = -1.0;
        found = searched(toggled(missing), 8);
        check(found.size() == 6 && found[2].index == 4 && found[2].level == 1, "windows: a missing pulse is left out");

        // a glitch of 100 ps inside bit 2's window: both edges seen, the fall on no bit
        Line line = toggled(nominal);
        line.step(nominal[2] + 0.3 * ui_ps, -1.0);
        line.step(nominal[2] + 0.3 * ui_ps + 100.0, 1.0);
        found = searched(line, 4);
        check(found.size() == 6 && found[2].index == 2 && found[3].index == -1 && found[3].level == 0 &&
                  found[4].index == -1 && found[4].level == 1 && found[5].index == 3,
              "windows: a glitch is passed on, without a bit");

        check(strobe_crossing(toggled(nominal), 1100.0, 1, level) > 1099.0 &&
                  strobe_crossing(toggled(nominal), 1100.0, 0, level) < 0.0 &&
                  strobe_crossing(toggled(nominal), 1100.0 + 0.6 * ui_ps, 1, level) < 0.0,
              "strobe crossing: its direction within half a UI only");
    }

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
