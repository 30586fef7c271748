// Bench runs on one corner
#include "bench.h"

#include "../meas/meas.h"

#include <algorithm>
#include <cerrno>
#include <condition_variable>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <dirent.h>
#include <fcntl.h>
#include <fstream>
#include <limits.h>
#include <sstream>
#include <stdexcept>
#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/types.h>
#include <sys/wait.h>
#include <unistd.h>

namespace thudra {

namespace {

// Log lines that mark a failed ngspice run, collected from runs of broken decks
const char* const error_marks[] = {
    "Error:",                         // unknown subckt, failed measure, missing vector or include file
    "ERROR:",                         // fatal error, exit(1)
    "Error on line",                  // element without a valid model
    "could not find a valid modelname",
    "Unable to find definition of model",
    "Unknown model type",             // OSDI module not loaded
    "Simulation interrupted due to error",
    "Expression err",
    "Cannot compute substitute",
    "Timestep too small",
    "simulation(s) aborted",
    "is not available or has zero length",  // let or print of a missing vector
    "failed!",                        // meas ... failed!
    "let: too many args",
};

// Vectors written by one wrdata line
constexpr std::size_t vce_per_file = 50;

std::string required_env(const char* name)
{
    const char* value = std::getenv(name);
    if (value == nullptr || *value == '\0')
        throw std::runtime_error(std::string("bench: ") + name + " is not set");
    return value;
}

double required_number(const char* name)
{
    std::string text = required_env(name);
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(std::string("bench: ") + name + " is not a number: '" + text + "'");
    return value;
}

std::string absolute(const std::string& path, const std::string& base)
{
    if (!path.empty() && path.front() == '/')
        return path;
    return base + "/" + path;
}

bool file_exists(const std::string& path)
{
    struct stat info;
    return ::stat(path.c_str(), &info) == 0 && S_ISREG(info.st_mode);
}

std::string read_text(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw std::runtime_error("bench: cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const std::string& path, const std::string& text)
{
    std::string temporary = path + ".tmp" + std::to_string(::getpid());
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        if (!out)
            throw std::runtime_error("bench: cannot write " + temporary);
        out << text;
        out.flush();
        if (!out)
            throw std::runtime_error("bench: write failed on " + temporary);
    }
    if (std::rename(temporary.c_str(), path.c_str()) != 0)
        throw std::runtime_error("bench: cannot rename " + temporary + " to " + path);
}

std::string pdk_root()
{
    return required_env("PDK_ROOT");
}

std::string kit_cells_path()
{
    return pdk_root() + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
}

// Split on newlines and carriage returns, since ngspice redraws progress with \r
std::vector<std::string> log_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::string line;
    for (char c : text) {
        if (c == '\n' || c == '\r') {
            lines.push_back(line);
            line.clear();
        } else {
            line += c;
        }
    }
    if (!line.empty())
        lines.push_back(line);
    return lines;
}

// Make sure the run folder loads the kit's OSDI models
void ensure_spiceinit(const Corner& corner)
{
    std::string osdi = pdk_root() + "/ihp-sg13g2/libs.tech/ngspice/osdi/";
    std::vector<std::string> wanted;
    for (const char* module : {"psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"}) {
        if (!file_exists(osdi + module))
            throw std::runtime_error("bench: missing OSDI module " + osdi + module);
        wanted.push_back("osdi " + osdi + module);
    }

    std::string path = run_path(corner, ".spiceinit");
    std::string text = file_exists(path) ? read_text(path) : std::string();
    std::vector<std::string> present = log_lines(text);
    std::string missing;
    for (const auto& line : wanted)
        if (std::find(present.begin(), present.end(), line) == present.end())
            missing += line + "\n";
    if (missing.empty())
        return;
    if (!text.empty() && text.back() != '\n')
        text += "\n";
    write_text(path, text + missing);
}

struct RunResult {
    int status = 0;
    double cpu_seconds = 0;
};

// Hold a bench to three ngspice processes at once, whatever its threads do, since signoff runs several bench
// runs side by side on a shared machine
constexpr int ngspice_slots = 3;

class RunSlot {
public:
    RunSlot()
    {
        std::unique_lock<std::mutex> lock(guard());
        freed().wait(lock, [] { return busy() < ngspice_slots; });
        ++busy();
    }
    ~RunSlot()
    {
        {
            std::lock_guard<std::mutex> lock(guard());
            --busy();
        }
        freed().notify_one();
    }
    RunSlot(const RunSlot&) = delete;
    RunSlot& operator=(const RunSlot&) = delete;

private:
    static std::mutex& guard()
    {
        static std::mutex mutex;
        return mutex;
    }
    static std::condition_variable& freed()
    {
        static std::condition_variable condition;
        return condition;
    }
    static int& busy()
    {
        static int count = 0;
        return count;
    }
};

// Run ngspice -b in the run folder with stdout and stderr into the log
RunResult spawn_ngspice(const std::string& dir, const std::string& deck, const std::string& log)
{
    RunSlot slot;
    pid_t child = ::fork();
    if (child < 0)
        throw std::runtime_error(std::string("bench: fork failed: ") + std::strerror(errno));
    if (child == 0) {
        if (::chdir(dir.c_str()) != 0)
            ::_exit(126);
        int fd = ::open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (fd < 0)
            ::_exit(126);
        ::dup2(fd, 1);
        ::dup2(fd, 2);
        ::close(fd);
        int null_in = ::open("/dev/null", O_RDONLY);
        if (null_in >= 0) {
            ::dup2(null_in, 0);
            ::close(null_in);
        }
        ::execlp("ngspice", "ngspice", "-b", deck.c_str(), static_cast<char*>(nullptr));
        ::_exit(127);
    }

    int status = 0;
    struct rusage usage;
    std::memset(&usage, 0, sizeof usage);
    while (::wait4(child, &status, 0, &usage) < 0) {
        if (errno != EINTR)
            throw std::runtime_error(std::string("bench: wait failed: ") + std::strerror(errno));
    }

    RunResult result;
    result.status = status;
    result.cpu_seconds = usage.ru_utime.tv_sec + usage.ru_stime.tv_sec +
                         1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
    return result;
}

void check_log(const std::string& log_path, const std::string& name)
{
    if (!file_exists(log_path))
        throw std::runtime_error("bench: " + name + ": no log " + log_path);
    for (const auto& line : log_lines(read_text(log_path)))
        for (const char* mark : error_marks)
            if (line.find(mark) != std::string::npos)
                throw std::runtime_error("bench: " + name + ": ngspice error in " + log_path + ": " + line);
}

std::string vce_file(const std::string& file, std::size_t chunk)
{
    return chunk == 0 ? file : file + "." + std::to_string(chunk);
}

std::string node_voltage(const std::string& node)
{
    if (node == "0" || node == "gnd")
        return "0";
    return "v(" + node + ")";
}

}  // namespace

Corner corner_from_env()
{
    Corner corner;
    corner.name = required_env("SIGNOFF_CORNER");
    corner.process = required_env("SIGNOFF_PROCESS");
    corner.vdd = required_number("SIGNOFF_VDD");
    corner.vdd25 = required_number("SIGNOFF_VDD25");
    corner.temp = required_number("SIGNOFF_TEMP");
    const char* seed = std::getenv("SIGNOFF_SEED");
    corner.seed = seed ? seed : "";

    char cwd[PATH_MAX];
    if (::getcwd(cwd, sizeof cwd) == nullptr)
        throw std::runtime_error("bench: cannot read the working directory");
    corner.root = cwd;

    corner.header = absolute(required_env("SIGNOFF_HEADER"), corner.root);
    corner.netlist = absolute(required_env("SIGNOFF_NETLIST"), corner.root);
    corner.dir = absolute(required_env("SIGNOFF_DIR"), corner.root);
    return corner;
}

std::string deck_preamble(const Corner& corner, const std::string& title)
{
    std::string first = title.substr(0, title.find_first_of("\r\n"));
    std::ostringstream deck;
    deck << (first.empty() ? "deck" : first) << "\n";
    deck << ".include " << corner.header << "\n";
    deck << ".include " << corner.netlist << "\n";

    // Add the kit's standard cells
    std::string cells = kit_cells_path();
    if (!file_exists(cells))
        throw std::runtime_error("bench: missing " + cells);
    deck << ".include " << cells << "\n";

    // Add the levels in name order
    std::string levels = corner.root + "/circuits/levels";
    std::vector<std::string> names;
    if (DIR* folder = ::opendir(levels.c_str())) {
        while (struct dirent* entry = ::readdir(folder)) {
            std::string name = entry->d_name;
            if (name.size() > 3 && name.compare(name.size() - 3, 3, ".sp") == 0)
                names.push_back(name);
        }
        ::closedir(folder);
    }
    std::sort(names.begin(), names.end());
    for (const auto& name : names)
        deck << ".include " << levels << "/" << name << "\n";
    return deck.str();
}

std::string run_path(const Corner& corner, const std::string& file)
{
    return corner.dir + "/" + file;
}

namespace {

// Write DIR/NAME.cir, run it and check its log
double run_deck_text(const Corner& corner, const std::string& name, const std::string& deck)
{
    std::string cir = name + ".cir";
    std::string log = name + ".log";
    write_text(run_path(corner, cir), deck);
    std::remove(run_path(corner, log).c_str());

    RunResult result = spawn_ngspice(corner.dir, cir, log);
    std::fprintf(stderr, "ngspice %s: %.1f s CPU\n", name.c_str(), result.cpu_seconds);
    if (CpuTally* tally = CpuTally::current())
        tally->add(result.cpu_seconds);

    if (WIFSIGNALED(result.status))
        throw std::runtime_error("bench: " + name + ": ngspice killed by signal " +
                                 std::to_string(WTERMSIG(result.status)));
    int code = WIFEXITED(result.status) ? WEXITSTATUS(result.status) : -1;
    if (code == 127)
        throw std::runtime_error("bench: " + name + ": ngspice not found");
    if (code != 0) {
        check_log(run_path(corner, log), name);
        throw std::runtime_error("bench: " + name + ": ngspice exit status " + std::to_string(code) + ", see " +
                                 run_path(corner, log));
    }
    check_log(run_path(corner, log), name);
    return result.cpu_seconds;
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), ::tolower);
    return text;
}

std::string first_word(const std::string& line)
{
    std::size_t start = line.find_first_not_of(" \t");
    if (start == std::string::npos)
        return "";
    return lower(line.substr(start, line.find_first_of(" \t", start) - start));
}

}  // namespace

void run_ngspice(const Corner& corner, const std::string& name, const std::string& body)
{
    prepare_run_folder(corner);

    // Write the deck, closing it when the body does not
    std::string deck = deck_preamble(corner, name) + body;
    if (!deck.empty() && deck.back() != '\n')
        deck += "\n";
    bool ended = false;
    for (const auto& line : log_lines(deck))
        if (first_word(line) == ".end")
            ended = true;
    if (!ended)
        deck += ".end\n";
    run_deck_text(corner, name, deck);
}

std::string bench_deck(const Corner& corner, const std::string& deck_text, const Params& params)
{
    std::vector<int> used(params.size(), 0);
    std::ostringstream out;
    std::vector<std::string> lines = log_lines(deck_text);
    if (lines.empty() || lines.front().empty())
        throw std::runtime_error("bench: a bench deck needs a title line");
    bool ended = false;
    for (std::size_t index = 0; index < lines.size(); ++index) {
        std::string line = lines[index];
        std::string word = first_word(line);
        if (index > 0 && word == ".include") {
            std::istringstream fields(line);
            std::string card, file;
            fields >> card >> file;
            if (file.size() > 1 && (file.front() == '"' || file.front() == '\''))
                file = file.substr(1, file.size() - 2);
            if (file == "header.spice")
                file = corner.header;
            else if (file == "cells.spice")
                file = corner.netlist;
            else if (file == "sg13g2_stdcell.spice")
                file = kit_cells_path();
            else if (file.rfind("levels/", 0) == 0)
                file = corner.root + "/circuits/" + file;
            else if (file.rfind("inc/", 0) == 0 || file.rfind("models/", 0) == 0)
                file = corner.root + "/benches/" + file;
            line = ".include " + file;
        } else if (index > 0 && (word == ".param" || word == ".csparam")) {
            // Replace the value of each given name, keeping the rest of the line
            std::istringstream fields(line);
            std::string token;
            std::string rebuilt;
            while (fields >> token) {
                std::size_t equals = token.find('=');
                if (equals != std::string::npos) {
                    std::string key = lower(token.substr(0, equals));
                    for (std::size_t k = 0; k < params.size(); ++k)
                        if (lower(params[k].first) == key) {
                            token = token.substr(0, equals + 1) + params[k].second;
                            if (word == ".param")
                                ++used[k];
                        }
                }
                rebuilt += (rebuilt.empty() ? "" : " ") + token;
            }
            line = rebuilt;
        } else if (word == ".end") {
            ended = true;
        }
        out << line << "\n";
    }
    for (std::size_t k = 0; k < params.size(); ++k)
        if (used[k] != 1)
            throw std::runtime_error("bench: parameter " + params[k].first + " is set by " + std::to_string(used[k]) +
                                     " .param lines of the deck, not one");
    if (!ended)
        throw std::runtime_error("bench: the bench deck has no .end line");
    return out.str();
}

void prepare_run_folder(const Corner& corner)
{
    ::mkdir(corner.dir.c_str(), 0755);
    ensure_spiceinit(corner);
}

double run_bench_deck(const Corner& corner, const std::string& deck, const std::string& name, const Params& params)
{
    prepare_run_folder(corner);
    std::string path = corner.root + "/benches/" + deck + ".cir";
    if (!file_exists(path))
        throw std::runtime_error("bench: missing bench deck " + path);
    return run_deck_text(corner, name, bench_deck(corner, read_text(path), params));
}

void write_run_file(const Corner& corner, const std::string& file, const std::string& text)
{
    write_text(run_path(corner, file), text);
}

namespace {
thread_local CpuTally* open_tally = nullptr;
}

CpuTally::CpuTally() : outer_(open_tally)
{
    open_tally = this;
}

CpuTally::~CpuTally()
{
    open_tally = outer_;
}

double CpuTally::seconds() const
{
    std::lock_guard<std::mutex> lock(guard_);
    return seconds_;
}

void CpuTally::add(double seconds)
{
    {
        std::lock_guard<std::mutex> lock(guard_);
        seconds_ += seconds;
    }
    if (outer_ != nullptr)
        outer_->add(seconds);
}

CpuTally* CpuTally::current()
{
    return open_tally;
}

CpuTally::Adopt::Adopt(CpuTally* tally) : previous_(open_tally)
{
    open_tally = tally;
}

CpuTally::Adopt::~Adopt()
{
    open_tally = previous_;
}

double child_cpu_seconds()
{
    struct rusage usage;
    if (::getrusage(RUSAGE_CHILDREN, &usage) != 0)
        throw std::runtime_error(std::string("bench: getrusage failed: ") + std::strerror(errno));
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

std::string spice_number(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

std::string bit_node(int code, int bit)
{
    return ((code >> bit) & 1) ? "vdd" : "0";
}

std::vector<Hbt> list_hbts(const Corner& corner, const std::string& name, const std::string& netlist_body)
{
    std::string list_name = name + ".list";
    std::string body = netlist_body;
    if (!body.empty() && body.back() != '\n')
        body += "\n";
    // Write the listing to its own file, since ngspice's warnings on stderr land inside it in the log
    std::string listing = list_name + ".txt";
    body += ".control\nset num_threads=1\nlisting e > " + listing + "\nquit\n.endc\n.end\n";
    run_ngspice(corner, list_name, body);
    return read_hbt_listing(run_path(corner, listing));
}

std::vector<Hbt> read_hbt_listing(const std::string& path)
{
    // Pick the kit's Q element: "  1373 : q.x1.xq1.qnpn13g2 c b e s t model ..."
    std::vector<Hbt> hbts;
    for (const auto& line : log_lines(read_text(path))) {
        std::istringstream fields(line);
        std::string number, colon, device, collector, base, emitter;
        if (!(fields >> number >> colon >> device))
            continue;
        if (colon != ":" || number.find_first_not_of("0123456789") != std::string::npos)
            continue;
        const std::string suffix = ".qnpn13g2";
        if (device.size() <= suffix.size() || device[0] != 'q' ||
            device.compare(device.size() - suffix.size(), suffix.size(), suffix) != 0)
            continue;
        if (!(fields >> collector >> base >> emitter))
            throw std::runtime_error("bench: short npn13G2 line in listing: " + line);
        hbts.push_back({device, collector, emitter});
    }
    if (hbts.empty())
        throw std::runtime_error("bench: no npn13G2 in the listing " + path);
    return hbts;
}

std::string vce_save_lines(const std::vector<Hbt>& hbts, const std::string& file)
{
    if (hbts.empty())
        throw std::runtime_error("bench: no HBTs for the Vce lines");
    std::ostringstream lines;
    for (std::size_t i = 0; i < hbts.size(); ++i)
        lines << "let vce_" << i << " = " << node_voltage(hbts[i].collector) << " - "
              << node_voltage(hbts[i].emitter) << "\n";

    // Write at most vce_per_file vectors a line, one file each, to keep clear of ngspice's argument limits
    for (std::size_t chunk = 0; chunk * vce_per_file < hbts.size(); ++chunk) {
        lines << "wrdata " << vce_file(file, chunk);
        std::size_t end = std::min(hbts.size(), (chunk + 1) * vce_per_file);
        for (std::size_t i = chunk * vce_per_file; i < end; ++i)
            lines << " vce_" << i;
        lines << "\n";
    }
    return lines.str();
}

double max_vce(const Corner& corner, const std::string& file, std::size_t hbt_count, double t_from)
{
    if (hbt_count == 0)
        throw std::runtime_error("bench: max_vce of no HBTs");
    double worst = -1e300;
    for (std::size_t chunk = 0; chunk * vce_per_file < hbt_count; ++chunk) {
        std::size_t count = std::min(hbt_count, (chunk + 1) * vce_per_file) - chunk * vce_per_file;
        for (const auto& trace : read_wrdata(run_path(corner, vce_file(file, chunk)), count)) {
            if (trace.t.back() <= t_from)
                throw MeasError("bench: Vce trace in " + file + " ends before the window");
            for (std::size_t i = 0; i < trace.t.size(); ++i)
                if (trace.t[i] >= t_from)
                    worst = std::max(worst, trace.v[i]);
        }
    }
    return worst;
}

void Figures::set(const std::string& name, double value)
{
    if (!std::isfinite(value))
        throw std::runtime_error("figures: " + name + " is not finite");
    if (has(name))
        throw std::runtime_error("figures: " + name + " set twice");
    values_.emplace_back(name, value);
}

double Figures::get(const std::string& name) const
{
    for (const auto& entry : values_)
        if (entry.first == name)
            return entry.second;
    throw std::runtime_error("figures: no " + name);
}

bool Figures::has(const std::string& name) const
{
    for (const auto& entry : values_)
        if (entry.first == name)
            return true;
    return false;
}

void Figures::print(std::FILE* out) const
{
    for (const auto& entry : values_)
        std::fprintf(out, "%s = %.6g\n", entry.first.c_str(), entry.second);
    std::fflush(out);
}

void Figures::merge(const Figures& other)
{
    for (const auto& entry : other.values_)
        set(entry.first, entry.second);
}

Figures Figures::parse(const std::string& text)
{
    Figures figures;
    for (const auto& line : log_lines(text)) {
        if (line.empty())
            continue;
        std::size_t equals = line.find(" = ");
        std::string name = line.substr(0, equals);
        if (equals == std::string::npos || name.empty() || name.find_first_of(" \t") != std::string::npos)
            throw std::runtime_error("figures: not a figure line: '" + line + "'");
        std::string number = line.substr(equals + 3);
        errno = 0;
        char* end = nullptr;
        double value = std::strtod(number.c_str(), &end);
        if (number.empty() || *end != '\0' || errno == ERANGE)
            throw std::runtime_error("figures: not a number in '" + line + "'");
        figures.set(name, value);
    }
    return figures;
}

}  // namespace thudra
