// Tri-state phase-frequency detector
#pragma once
#include <limits>

namespace thudra {

// Last completed detector cycle
struct DetectorCycle {
    double reference_time = 0;
    double divider_time = 0;
    double lag() const { return divider_time - reference_time; }  // positive for a late divider
};

class PhaseDetector {
public:
    PhaseDetector(double overlap, double threshold, double reference_period);

    void reference_edge(double time);
    void divider_edge(double time);

    // Both outputs fall together at the reset time, once both edges have come
    double reset_time() const { return reset_time_; }
    void reset();

    // A pulse still on at the check time raises phase_error, and a dn pulse alone is cut there and the
    // detector held until the next rising reference edge
    double check_time() const { return check_time_; }
    void check();

    bool up() const { return up_; }
    bool down() const { return down_; }
    bool held() const { return held_; }
    bool early() const { return early_; }
    bool phase_error() const { return phase_error_; }
    const DetectorCycle& last_cycle() const { return last_; }
    long cycles() const { return cycles_; }
    long holds() const { return holds_; }
    double last_hold() const { return last_hold_; }  // time the last dn pulse was cut

private:
    double overlap_;
    double threshold_;
    double reference_period_;
    bool up_ = false;
    bool down_ = false;
    bool held_ = false;
    double up_time_ = 0;
    double down_time_ = 0;
    double reset_time_ = std::numeric_limits<double>::infinity();
    double check_time_ = std::numeric_limits<double>::infinity();
    bool early_ = false;
    bool phase_error_ = false;
    int flag_edges_ = 0;
    DetectorCycle last_;
    long cycles_ = 0;
    long holds_ = 0;
    double last_hold_ = std::numeric_limits<double>::quiet_NaN();

    void arm(double time);
};

}  // namespace thudra
