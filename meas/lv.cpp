// Terminal voltages of sg13_lv MOS devices
#include "lv.h"

#include "meas.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace thudra {
namespace {

constexpr std::size_t names_per_print = 40;

std::string node_value(const std::string& node)
{
    return node == "0" || node == "gnd" ? "0" : "v(" + node + ")";
}

bool ends_with(const std::string& text, const std::string& tail)
{
    return text.size() >= tail.size() && text.compare(text.size() - tail.size(), tail.size(), tail) == 0;
}

}  // namespace

const std::vector<std::string>& lv_pair_names()
{
    static const std::vector<std::string> names = {"gs", "gd", "ds", "gb", "db", "sb"};
    return names;
}

std::vector<LvMos> read_lv_listing(const std::string& path, const std::string& prefix)
{
    std::ifstream in(path);
    if (!in)
        throw MeasError("lv: missing listing " + path);

    // Pick the kit's PSP element: "  292 : n.x1.xm0.nsg13_lv_nmos d g s b x1.xm0:sg13g2_lv_nmos_psp w=..."
    std::vector<LvMos> devices;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::string number, colon, element;
        if (!(fields >> number >> colon >> element) || colon != ":")
            continue;
        if (element.rfind("n.", 0) != 0)
            continue;
        std::string tail;
        for (const char* kind : {".nsg13_lv_nmos", ".nsg13_lv_pmos"})
            if (ends_with(element, kind))
                tail = kind;
        if (tail.empty())
            continue;
        LvMos mos;
        mos.device = element.substr(2, element.size() - 2 - tail.size());
        std::string model;
        if (!(fields >> mos.drain >> mos.gate >> mos.source >> mos.bulk >> model) ||
            model.find(":sg13g2_lv_") == std::string::npos)
            throw MeasError("lv: short or odd sg13_lv line in " + path + ": " + line);
        if (mos.device.rfind(prefix, 0) == 0)
            devices.push_back(mos);
    }
    if (devices.empty())
        throw MeasError("lv: no sg13_lv device under '" + prefix + "' in " + path);
    return devices;
}

std::string lv_save_lines(const std::vector<LvMos>& devices)
{
    std::vector<std::string> nodes;
    for (const auto& mos : devices)
        for (const auto* node : {&mos.drain, &mos.gate, &mos.source, &mos.bulk})
            if (*node != "0" && *node != "gnd" && std::find(nodes.begin(), nodes.end(), *node) == nodes.end())
                nodes.push_back(*node);
    std::ostringstream lines;
    for (std::size_t start = 0; start < nodes.size(); start += names_per_print) {
        lines << "save";
        for (std::size_t k = start; k < std::min(nodes.size(), start + names_per_print); ++k)
            lines << " " << nodes[k];
        lines << "\n";
    }
    return lines.str();
}

std::string lv_maxima_lines(const std::vector<LvMos>& devices, const std::string& file, double t_from)
{
    if (devices.empty())
        throw MeasError("lv: no devices for the maxima lines");
    std::ostringstream lines;
    char from[32];
    std::snprintf(from, sizeof from, "%.9g", t_from);
    lines << "let lv_window = time ge " << from << "\n";

    std::vector<std::string> names;
    for (std::size_t k = 0; k < devices.size(); ++k) {
        const LvMos& mos = devices[k];
        const std::string terminals[][2] = {{mos.gate, mos.source}, {mos.gate, mos.drain}, {mos.drain, mos.source},
                                            {mos.gate, mos.bulk},   {mos.drain, mos.bulk}, {mos.source, mos.bulk}};
        for (std::size_t pair = 0; pair < lv_pair_names().size(); ++pair) {
            std::string name = "lv_" + std::to_string(k) + "_" + lv_pair_names()[pair];
            lines << "let " << name << " = vecmax(abs(" << node_value(terminals[pair][0]) << " - "
                  << node_value(terminals[pair][1]) << ") * lv_window)\n";
            names.push_back(name);
        }
    }

    // Print a few dozen names a line to keep clear of ngspice's argument limits
    for (std::size_t start = 0; start < names.size(); start += names_per_print) {
        lines << "print";
        for (std::size_t k = start; k < std::min(names.size(), start + names_per_print); ++k)
            lines << " " << names[k];
        lines << (start == 0 ? " > " : " >> ") << file << "\n";
    }
    return lines.str();
}

std::vector<PairVoltage> read_lv_maxima(const std::string& path, const std::vector<LvMos>& devices)
{
    std::ifstream in(path);
    if (!in)
        throw MeasError("lv: missing maxima file " + path);
    std::map<std::string, double> values;
    std::string line;
    while (std::getline(in, line)) {
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream fields(line);
        std::string name, equals, number, extra;
        if (!(fields >> name >> equals >> number) || equals != "=" || (fields >> extra))
            throw MeasError("lv: garbled line in " + path + ": " + line);
        errno = 0;
        char* end = nullptr;
        double value = std::strtod(number.c_str(), &end);
        if (end == number.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value) || value < 0)
            throw MeasError("lv: bad value in " + path + ": " + line);
        if (!values.emplace(name, value).second)
            throw MeasError("lv: " + name + " twice in " + path);
    }

    std::vector<PairVoltage> pairs;
    for (std::size_t k = 0; k < devices.size(); ++k)
        for (const auto& pair : lv_pair_names()) {
            auto found = values.find("lv_" + std::to_string(k) + "_" + pair);
            if (found == values.end())
                throw MeasError("lv: no " + pair + " of " + devices[k].device + " in " + path);
            pairs.push_back({devices[k].device, pair, found->second});
            values.erase(found);
        }
    if (!values.empty())
        throw MeasError("lv: unknown name " + values.begin()->first + " in " + path);
    return pairs;
}

std::vector<PairVoltage> worst_pairs(const std::vector<PairVoltage>& a, const std::vector<PairVoltage>& b)
{
    std::vector<PairVoltage> merged = a;
    for (const auto& item : b) {
        auto same = std::find_if(merged.begin(), merged.end(), [&item](const PairVoltage& kept) {
            return kept.device == item.device && kept.pair == item.pair;
        });
        if (same == merged.end())
            merged.push_back(item);
        else
            same->volts = std::max(same->volts, item.volts);
    }
    return merged;
}

std::vector<PairVoltage> pairs_over(const std::vector<PairVoltage>& pairs, double rating_v)
{
    std::vector<PairVoltage> over;
    for (const auto& item : pairs)
        if (item.volts > rating_v)
            over.push_back(item);
    std::stable_sort(over.begin(), over.end(),
                     [](const PairVoltage& x, const PairVoltage& y) { return x.volts > y.volts; });
    return over;
}

}  // namespace thudra
