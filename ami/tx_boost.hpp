// Boosted transmitter of the AMI model, driven by the link model's own TxDriver
#pragma once

#include <memory>

#include "analog.hpp"
#include "params.hpp"

namespace dobbit_ami {

// codes the logic sets on the DQ driver, pairs as a count; -1 is not set
struct TxCodes {
    int pullup = -1;
    int pulldown = -1;
    int release = -1;
    int pairs = -1;
};

// throws dobbit::ParamError for a code out of its range
void check_codes(const TxCodes& codes);

struct Boost {
    double width_ps = 0.0;       // -1 when the release never came, so the boost holds to the next edge
    double up = 1.0;             // boosted over main launched wave, pull-up side
    double down = 1.0;           // the same for the pull-down side
    double main_up_v = 0.0;      // launched wave of the main legs
    double main_down_v = 0.0;
};

Boost boost_of(const dobbit::Params& params, const TxCodes& codes);

// The stimulus of every AMI_GetWave call in turn, scaled by the driver's boost. Sample n stands for
// [n dt, (n + 1) dt), so a change of sign at sample n is a data edge at n dt, and the output is
// the stimulus times the launched wave over the main launched wave of its side, averaged over
// the sample.
class BoostedStimulus {
public:
    BoostedStimulus(const dobbit::Params& params, const TxCodes& codes, double sample_ps);

    void process(double* wave, long size);
    const Boost& boost() const { return boost_; }

private:
    void start(double t_ps, int din);

    Boost boost_;
    double sample_ps_;
    dobbit::TxDriver driver_;
    long sample_ = 0;
    int din_ = -1;
};

// Linear part for AMI_Init: y(t) = (1 + c) x(t) - c x(t - W), with c half the mean of both sides'
// boost less one. It is exactly the driver for a bit stream whose runs are at least W long, which
// holds for every pattern while W is at most one UI. A boost held to the next edge is a plain
// gain of 1 + 2c. The delayed term is interpolated linearly between samples, which is the sample
// average that BoostedStimulus takes.
void apply_linear_part(const Boost& boost, double sample_ps, double* row, long size);

}  // namespace dobbit_ami
