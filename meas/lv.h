// Terminal voltages of sg13_lv MOS devices
#pragma once
#include <string>
#include <vector>

namespace thudra {

// An sg13_lv MOS of an expanded deck, by its flattened node names
struct LvMos {
    std::string device;    // instance path, as xd.x1.xm1
    std::string drain;
    std::string gate;
    std::string source;
    std::string bulk;
};

// Largest magnitude of one terminal pair of one device over a run
struct PairVoltage {
    std::string device;
    std::string pair;      // gs, gd, ds, gb, db or sb
    double volts = 0;
};

// Terminal pairs in the order the maxima lines write them
const std::vector<std::string>& lv_pair_names();

// Every sg13_lv MOS in a file written by ngspice's `listing e` whose path starts with prefix; throws MeasError
// when the file is missing or holds none
std::vector<LvMos> read_lv_listing(const std::string& path, const std::string& prefix = "");

// Control-block save lines for every terminal node of the devices, for decks that save a short list
std::string lv_save_lines(const std::vector<LvMos>& devices);

// Control-block lines, placed after a transient, that print the largest |v(a) - v(b)| of every pair of every
// device from t_from on into file, as lines "lv_<index>_<pair> = <volts>"
std::string lv_maxima_lines(const std::vector<LvMos>& devices, const std::string& file, double t_from);

// Pair maxima from a file written by those lines, for exactly these devices; throws MeasError when the file is
// missing, a line is garbled or not finite, a name repeats or is unknown, or a pair is missing
std::vector<PairVoltage> read_lv_maxima(const std::string& path, const std::vector<LvMos>& devices);

// The larger value of each device and pair over two lists; a pair found in only one list is kept
std::vector<PairVoltage> worst_pairs(const std::vector<PairVoltage>& a, const std::vector<PairVoltage>& b);

// Pairs above the rating, largest first
std::vector<PairVoltage> pairs_over(const std::vector<PairVoltage>& pairs, double rating_v);

}  // namespace thudra
