// Tri-state phase-frequency detector
#include "model/detector.h"

#include <cmath>

namespace thudra {

PhaseDetector::PhaseDetector(double overlap, double threshold, double reference_period)
    : overlap_(overlap), threshold_(threshold), reference_period_(reference_period)
{
}

void PhaseDetector::reference_edge(double time)
{
    // An edge that comes while the reset is pending is lost
    if (up_)
        return;
    up_ = true;
    up_time_ = time;
    if (down_)
        arm(time);
}

void PhaseDetector::divider_edge(double time)
{
    if (down_)
        return;
    down_ = true;
    down_time_ = time;
    if (up_)
        arm(time);
}

void PhaseDetector::arm(double time)
{
    reset_time_ = time + overlap_;
}

void PhaseDetector::reset()
{
    const double time = reset_time_;
    const double first = std::fmin(up_time_, down_time_);
    last_.reference_time = up_time_;
    last_.divider_time = down_time_;
    early_ = down_time_ < up_time_;
    ++cycles_;

    // Hold phase_error for a reference cycle after a long pulse
    if (time - first > threshold_) {
        phase_error_ = true;
        flag_hold_ = time + reference_period_;
    } else if (time >= flag_hold_) {
        phase_error_ = false;
    }

    up_ = false;
    down_ = false;
    reset_time_ = std::numeric_limits<double>::infinity();
}

}  // namespace thudra
