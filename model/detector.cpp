// Tri-state phase-frequency detector
#include "model/detector.h"

#include <cmath>

namespace thudra {

namespace {

const double infinity = std::numeric_limits<double>::infinity();

}  // namespace

PhaseDetector::PhaseDetector(double overlap, double threshold, double reference_period)
    : overlap_(overlap), threshold_(threshold), reference_period_(reference_period)
{
}

void PhaseDetector::reference_edge(double time)
{
    // Clear phase_error on the second rising reference edge after it rose
    if (phase_error_ && ++flag_edges_ >= 2)
        phase_error_ = false;

    // The edge after a hold only releases it
    if (held_) {
        held_ = false;
        return;
    }

    // An edge that comes while the reset is pending is lost
    if (up_)
        return;
    up_ = true;
    up_time_ = time;
    if (down_)
        arm(time);
    else
        check_time_ = time + threshold_;
}

void PhaseDetector::divider_edge(double time)
{
    if (down_ || held_)
        return;
    down_ = true;
    down_time_ = time;
    if (up_)
        arm(time);
    else
        check_time_ = time + threshold_;
}

void PhaseDetector::arm(double time)
{
    reset_time_ = time + overlap_;
}

void PhaseDetector::check()
{
    const double time = check_time_;
    check_time_ = infinity;
    if (!(reset_time_ > time))
        return;
    phase_error_ = true;
    flag_edges_ = 0;
    if (down_ && !up_) {
        down_ = false;
        held_ = true;
        ++holds_;
        last_hold_ = time;
    }
}

void PhaseDetector::reset()
{
    last_.reference_time = up_time_;
    last_.divider_time = down_time_;
    early_ = down_time_ < up_time_;
    ++cycles_;

    up_ = false;
    down_ = false;
    reset_time_ = infinity;
    check_time_ = infinity;
}

}  // namespace thudra
