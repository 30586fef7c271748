// Bench runs on one corner
#pragma once
#include <cstdio>
#include <exception>
#include <map>
#include <mutex>
#include <utility>
#include <string>
#include <thread>
#include <vector>

namespace thudra {

// Reference clock of every bench
constexpr double reference_hz = 125e6;

struct Corner {
    std::string name;      // SIGNOFF_CORNER
    std::string process;   // SIGNOFF_PROCESS
    double vdd = 0;        // SIGNOFF_VDD
    double vdd25 = 0;      // SIGNOFF_VDD25
    double temp = 0;       // SIGNOFF_TEMP
    std::string seed;      // SIGNOFF_SEED, empty without mismatch
    std::string header;    // SIGNOFF_HEADER
    std::string netlist;   // SIGNOFF_NETLIST
    std::string dir;       // SIGNOFF_DIR, where every file of the run goes
    std::string root;      // project root (the working directory at start)
};

// Read the corner from the SIGNOFF_* environment; throws std::runtime_error when one is missing
Corner corner_from_env();

// Lines that start every deck: title, header, cells, kit standard cells and the levels
std::string deck_preamble(const Corner& corner, const std::string& title);

// Write DIR/NAME.cir (preamble + body), run ngspice -b on it in DIR with one thread, log to DIR/NAME.log.
// Throws std::runtime_error on a non-zero exit, a missing log, or an error line in the log.
void run_ngspice(const Corner& corner, const std::string& name, const std::string& body);

// Parameters of a plain bench deck, by name
using Params = std::vector<std::pair<std::string, std::string>>;

// A plain deck of benches/ made ready for one corner: its includes of header.spice, cells.spice and
// sg13g2_stdcell.spice point at the corner's header, its cells and the kit's standard cells, levels/X and inc/X
// at circuits/levels and benches/inc, and each parameter replaces the value in the one .param line that names
// it (and in a .csparam line of the same name). Throws when a parameter is not set by exactly one .param line,
// or when the deck has no title or no .end line.
std::string bench_deck(const Corner& corner, const std::string& deck_text, const Params& params);

// Make the run folder and its .spiceinit ready, as every run does on its own; call it before runs on
// several threads, which would otherwise race to write the .spiceinit
void prepare_run_folder(const Corner& corner);

// Run benches/DECK.cir, made ready as above, as DIR/NAME.cir; checked like run_ngspice, giving ngspice's CPU seconds
double run_bench_deck(const Corner& corner, const std::string& deck, const std::string& name, const Params& params);

// Write a file into the run folder; throws when it cannot
void write_run_file(const Corner& corner, const std::string& file, const std::string& text);

// CPU seconds of every finished child process, so ngspice's own time
double child_cpu_seconds();

// ngspice CPU seconds of the runs made on this thread while the tally is open, and on threads that adopt it;
// benches that run side by side keep their own counts this way
class CpuTally {
public:
    CpuTally();
    ~CpuTally();
    CpuTally(const CpuTally&) = delete;
    CpuTally& operator=(const CpuTally&) = delete;

    double seconds() const;
    void add(double seconds);
    static CpuTally* current();

    // Count this thread's runs into a tally opened on another thread, while the guard lives
    class Adopt {
    public:
        explicit Adopt(CpuTally* tally);
        ~Adopt();
        Adopt(const Adopt&) = delete;
        Adopt& operator=(const Adopt&) = delete;

    private:
        CpuTally* previous_;
    };

private:
    mutable std::mutex guard_;
    double seconds_ = 0;
    CpuTally* outer_;
};

// Work on a thread of its own beside the caller's, counted in the caller's CPU tally. join() waits and throws
// what the work threw; the destructor waits too, so an error on the caller's side never leaves it running.
class SideRun {
public:
    template <class Work>
    explicit SideRun(Work work)
        : tally_(CpuTally::current()), thread_([this, work] {
              CpuTally::Adopt counted(tally_);
              try {
                  work();
              } catch (...) {
                  error_ = std::current_exception();
              }
          })
    {
    }
    ~SideRun()
    {
        if (thread_.joinable())
            thread_.join();
    }
    SideRun(const SideRun&) = delete;
    SideRun& operator=(const SideRun&) = delete;

    void join()
    {
        thread_.join();
        if (error_)
            std::rethrow_exception(error_);
    }

private:
    CpuTally* tally_;
    std::exception_ptr error_;
    std::thread thread_;
};

// Number as deck text, with nine significant digits
std::string spice_number(double value);

// One bit of a control code as a supply node: vdd or ground
std::string bit_node(int code, int bit);

// Path of a file in the run folder
std::string run_path(const Corner& corner, const std::string& file);

// An npn13G2 of the expanded deck, by its flattened node names (as ngspice prints them in `listing e`)
struct Hbt {
    std::string device;
    std::string collector;
    std::string emitter;
};

// Every npn13G2 in a deck body (no control block), found from ngspice's expanded listing in a
// short run DIR/NAME.list.cir; throws when ngspice fails or none is found
std::vector<Hbt> list_hbts(const Corner& corner, const std::string& name, const std::string& netlist_body);

// Every npn13G2 in a file written by ngspice's `listing e`; throws when it is missing or holds none
std::vector<Hbt> read_hbt_listing(const std::string& path);

// Control-block lines, placed after an analysis, that write v(collector) - v(emitter) of each HBT to DIR/FILE
std::string vce_save_lines(const std::vector<Hbt>& hbts, const std::string& file);

// Largest collector-emitter voltage from t_from on, in a file written by those lines; throws when it is
// missing or ends before t_from
double max_vce(const Corner& corner, const std::string& file, std::size_t hbt_count, double t_from = -1e300);

// Collected figures, printed as "name = value"; a non-finite value throws
class Figures {
public:
    void set(const std::string& name, double value);
    double get(const std::string& name) const;
    bool has(const std::string& name) const;
    void print(std::FILE* out = stdout) const;

    // Figures from text that print wrote; throws std::runtime_error on a line that is not "name = value" with a
    // finite number, or on a name given twice
    static Figures parse(const std::string& text);

    // Set every figure of another collection, in its order
    void merge(const Figures& other);

private:
    std::vector<std::pair<std::string, double>> values_;
};

}  // namespace thudra
