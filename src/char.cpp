#include "char.hpp"

#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>
#include <fcntl.h>

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <exception>
#include <fstream>
#include <iomanip>
#include <mutex>
#include <regex>
#include <set>
#include <sstream>
#include <thread>

#include "liberty.hpp"
#include "netlist.hpp"
#include "rules.hpp"
#include "verilog.hpp"

namespace ixsel {

namespace fs = std::filesystem;

const std::vector<Corner>& corners() {
    static const std::vector<Corner> list = {
        {"tt", "mos_tt", 1.20, 25},
        {"ss", "mos_ss", 1.08, 125},
    };
    return list;
}

Grid kit_grid(int drive) {
    Grid grid;
    grid.slews_ns = {0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074};
    for (double load : {0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3}) grid.loads_pf.push_back(load * drive);
    return grid;
}

bool settled(double y_end, bool y_rises, double vdd) {
    double target = y_rises ? vdd : 0;
    return std::abs(y_end - target) <= settle_share * vdd;
}

size_t slowest(const std::vector<double>& delays) {
    if (delays.empty()) throw InputError("no delay to choose the slowest from");
    size_t best = 0;
    for (size_t i = 1; i < delays.size(); ++i)
        if (delays[i] > delays[best]) best = i;
    return best;
}

std::vector<size_t> slowest_at_any_point(const std::vector<std::vector<double>>& delays) {
    if (delays.empty()) throw InputError("no stimulus to screen");
    size_t points = delays.front().size();
    std::set<size_t> chosen;
    for (size_t p = 0; p < points; ++p) {
        std::vector<double> at_point;
        for (const auto& stimulus : delays) {
            if (stimulus.size() != points) throw InputError("screened stimuli with unequal counts of points");
            at_point.push_back(stimulus[p]);
        }
        chosen.insert(slowest(at_point));
    }
    return {chosen.begin(), chosen.end()};
}

std::map<std::string, double> read_measures(const fs::path& log, const std::vector<std::string>& names,
                                            const std::vector<std::string>& optional) {
    std::ifstream in(log);
    if (!in) throw InputError(log.string() + ": no ngspice output");
    static const std::regex value_line(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+))");
    static const std::regex number(R"([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)");
    static const std::regex error_line(R"(^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|fatal)",
                                       std::regex::icase);
    std::map<std::string, std::string> found;
    std::string line;
    int line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        if (std::regex_search(line, error_line))
            throw InputError(log.string() + ":" + std::to_string(line_number) + ": ngspice: " + line);
        std::smatch match;
        if (std::regex_search(line, match, value_line)) found[match[1]] = match[2];
    }
    std::map<std::string, double> values;
    auto read = [&](const std::string& name, bool required) {
        auto it = found.find(name);
        if (it == found.end()) {
            if (required) throw InputError(log.string() + ": no value of " + name);
            return;
        }
        if (!std::regex_match(it->second, number))
            throw InputError(log.string() + ": the value of " + name + " is not a number: " + it->second);
        values[name] = std::stod(it->second);
    };
    for (const auto& name : names) read(name, true);
    for (const auto& name : optional) read(name, false);
    return values;
}

EdgeMeasure disable_measure(const std::map<std::string, double>& values, const std::string& key, const std::string& arc) {
    auto end = values.find(key + "_e");
    if (end == values.end()) throw InputError(arc + ": no value of " + key + "_e");
    auto delay = values.find(key + "_d"), slew = values.find(key + "_s");
    if (!(end->second < disable_share) || delay == values.end() || slew == values.end())
        throw InputError(arc + ": the current into the source that holds Y does not fall for good below " +
                         six_digits(disable_share * 100) + "% of its value before the edge (it ends at " +
                         six_digits(end->second * 100) + "%)");
    EdgeMeasure m;
    m.delay = delay->second * 1e9;
    m.slew = slew->second * 1e9;
    return m;
}

namespace {

// deck pieces
enum class Topology { Load, Held };
enum class Quantity { Edge, Disable, InputCharge, OutputCharge };

constexpr double start_ns = 0.1;            // the input edge starts here
constexpr double capacitance_slew_ns = 0.05;
constexpr double settle_ohms = 40e3;       // time to settle after the ramp, per farad of load
constexpr double hold_share = 0.1;         // a disabled output's source sits this share of VDD off its rail
constexpr double end_share = 0.999;        // the last sample is taken just before the stop time
constexpr int edge_pieces = 10;
constexpr double edge_grid_ns = 0.3;

struct Transient {
    std::string key;
    Quantity quantity = Quantity::Edge;
    std::string pin;
    InputState start;                      // every input before the edge
    bool rises = true;                     // the edge of pin
    double slew_ns = 0;
    double load_pf = 0;
    bool y_rises = true;                   // Edge: the edge of Y; Disable: Y leaves 0
    std::optional<bool> precharge;         // Y starts at this level with the driver off
};

struct Job {
    std::string name;
    size_t cell = 0;                       // index into the cells
    size_t corner = 0;
    Topology topology = Topology::Load;
    std::vector<Transient> transients;
    std::vector<InputState> leakage_states;
    // filled by the run
    std::map<std::string, double> values;
    double cpu_seconds = 0;
};

struct CellInput {
    CellSpec spec;
    CellLogic logic;
    fs::path netlist;
    std::vector<std::string> subckt_ports;
    double area_um2 = 0;
    std::vector<Arc> arcs;
};

double lef_area_um2(const fs::path& lef, const std::string& cell) {
    if (!fs::is_regular_file(lef)) throw InputError(lef.string() + ": missing LEF of " + cell);
    auto size = lef_numbers(lef, "MACRO", cell, "SIZE", "\\s+([0-9.]+)\\s+BY\\s+([0-9.]+)");
    return size[0] * size[1];
}

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string number(double value) { return six_digits(value); }

double ramp_ns(double slew_ns) { return slew_ns / 0.6; }

double stop_ns(const Transient& t) {
    double settle = 0.3 + settle_ohms * t.load_pf * 1e-12 * 1e9;
    if (t.quantity == Quantity::Disable) settle = 0.5;
    if (t.quantity == Quantity::OutputCharge) settle = 0.3;
    return start_ns + ramp_ns(t.slew_ns) + settle;
}

std::string constant_pwl(double level) { return "[ 0 " + number(level) + " 1 " + number(level) + " ]"; }

// With a grid, the ramp is cut into edge_pieces and flat points follow at the same spacing for edge_grid_ns.
// Each point is a breakpoint of ngspice, so the step stays short while the currents of the edge flow,
// however long the run.
std::string edge_pwl(bool rises, double vdd, double slew_ns, bool grid = false) {
    double from = rises ? 0 : vdd, to = rises ? vdd : 0;
    double begin = start_ns * 1e-9, ramp = ramp_ns(slew_ns) * 1e-9;
    std::string text = "[ 0 " + number(from) + " " + number(begin) + " " + number(from);
    int pieces = grid ? edge_pieces : 1;
    double spacing = ramp / pieces;
    for (int k = 1; k <= pieces; ++k)
        text += " " + number(begin + spacing * k) + " " + number(from + (to - from) * k / pieces);
    for (int k = 1; grid && spacing * k <= edge_grid_ns * 1e-9; ++k)
        text += " " + number(begin + ramp + spacing * k) + " " + number(to);
    return text + " 1 " + number(to) + " ]";
}

std::vector<std::string> subckt_ports(const fs::path& netlist, const std::string& cell) {
    std::ifstream in(netlist);
    if (!in) throw InputError(netlist.string() + ": missing extracted netlist of " + cell);
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string word, name;
        words >> word >> name;
        if (lower(word) != ".subckt" || name != cell) continue;
        std::vector<std::string> ports;
        while (words >> word) ports.push_back(word);
        return ports;
    }
    throw InputError(netlist.string() + ": no .subckt " + cell);
}

std::string deck(const Job& job, const CellInput& cell, const Corner& corner, const fs::path& pdk_root,
                 const std::string& kit, std::vector<std::string>& names, std::vector<std::string>& optional) {
    double vdd = corner.vdd, half = vdd / 2;
    std::ostringstream out;
    out << "* " << cell.spec.name << " at " << corner.name << ": " << job.name << "\n";
    out << ".lib " << (pdk_root / kit / "libs.tech/ngspice/models/cornerMOSlv.lib").string() << " " << corner.models << "\n";
    out << ".include " << fs::absolute(cell.netlist).string() << "\n";
    out << ".temp " << number(corner.temperature) << "\n";
    out << ".option method=gear reltol=1e-4\n\n";

    // cell and supplies
    out << "xdut";
    for (const auto& port : cell.subckt_ports) out << " " << lower(port);
    out << " " << cell.spec.name << "\n";
    out << "vvdd vdd 0 " << number(vdd) << "\nvvss vss 0 0\n";
    for (const auto& pin : cell.logic.inputs) out << "v" << lower(pin) << " " << lower(pin) << " 0 pwl(0 0 1 0)\n";

    // output
    if (job.topology == Topology::Load) {
        // The load's charge through vload is summed on the supply's time points, because at a step that
        // grows with the run the trapezoid sum of a gear-integrated capacitor current drifts from C*V.
        out << "vload y yload 0\ncload yload 0 1e-15\n";
        out << "vpre pre 0 pwl(0 0 1 0)\nvctl ctl 0 pwl(0 0 1 0)\n";
        out << "sprecharge y pre ctl 0 precharge\n";
        out << ".model precharge sw vt=0.5 vh=0.1 ron=10 roff=1e13\n";
    } else {
        out << "vhold y 0 pwl(0 0 1 0)\n";
    }

    out << "\n.control\n";
    auto set_inputs = [&](const InputState& state, const Transient* edge) {
        for (const auto& pin : cell.logic.inputs) {
            std::string pwl = (edge && edge->pin == pin)
                                  ? edge_pwl(edge->rises, vdd, edge->slew_ns, edge->quantity == Quantity::Edge)
                                  : constant_pwl(state.at(pin) ? vdd : 0);
            out << "alter @v" << lower(pin) << "[pwl] = " << pwl << "\n";
        }
    };

    for (const auto& t : job.transients) {
        double stop = stop_ns(t) * 1e-9, step = stop / 400;
        std::string k = t.key;
        set_inputs(t.start, t.quantity == Quantity::OutputCharge ? nullptr : &t);
        if (job.topology == Topology::Load) {
            out << "alter cload = " << number(t.load_pf * 1e-12) << "\n";
            if (t.precharge) {
                double off = (start_ns - 0.02) * 1e-9;
                out << "alter @vpre[pwl] = " << constant_pwl(*t.precharge ? vdd : 0) << "\n";
                out << "alter @vctl[pwl] = [ 0 1 " << number(off) << " 1 " << number(off + 1e-11) << " 0 1 0 ]\n";
            } else {
                out << "alter @vctl[pwl] = " << constant_pwl(0) << "\n";
            }
        } else if (t.quantity == Quantity::Disable) {
            double level = t.y_rises ? hold_share * vdd : (1 - hold_share) * vdd;
            out << "alter @vhold[pwl] = " << constant_pwl(level) << "\n";
        } else {
            out << "alter @vhold[pwl] = " << edge_pwl(t.rises, vdd, t.slew_ns) << "\n";
        }
        out << "tran " << number(step) << " " << number(stop) << " 0 " << number(step) << "\n";

        std::string in_edge = t.rises ? "rise" : "fall";
        std::string y_edge = t.y_rises ? "rise" : "fall";
        switch (t.quantity) {
            case Quantity::Edge: {
                double low = 0.2 * vdd, high = 0.8 * vdd;
                out << "meas tran " << k << "_d trig v(" << lower(t.pin) << ") val=" << number(half) << " " << in_edge
                    << "=1 targ v(y) val=" << number(half) << " " << y_edge << "=last\n";
                out << "meas tran " << k << "_s trig v(y) val=" << number(t.y_rises ? low : high) << " " << y_edge
                    << "=last targ v(y) val=" << number(t.y_rises ? high : low) << " " << y_edge << "=last\n";
                out << "meas tran " << k << "_q integ i(vvdd) from=0 to=" << number(stop) << "\n";
                out << "meas tran " << k << "_l integ i(vload) from=0 to=" << number(stop) << "\n";
                out << "meas tran " << k << "_y find v(y) at=" << number(stop * end_share) << "\n";
                for (const char* suffix : {"_d", "_s", "_q", "_l", "_y"}) names.push_back(k + suffix);
                break;
            }
            case Quantity::Disable: {
                // Take the last fall of the held current, because the EN edge couples into Y and can reverse
                // the current for a few ps before the driver lets go.
                std::string share = k + "_r", low = number(disable_share), high = number(1 - disable_share);
                out << "meas tran " << k << "_i0 find i(vhold) at=" << number(start_ns * 0.5e-9) << "\n";
                out << "let " << share << " = i(vhold)/" << k << "_i0\n";
                out << "meas tran " << k << "_d trig v(" << lower(t.pin) << ") val=" << number(half) << " " << in_edge
                    << "=1 targ " << share << " val=" << low << " fall=last\n";
                out << "meas tran " << k << "_s trig " << share << " val=" << high << " fall=last targ " << share
                    << " val=" << low << " fall=last\n";
                out << "meas tran " << k << "_e find " << share << " at=" << number(stop * end_share) << "\n";
                for (const char* suffix : {"_i0", "_e"}) names.push_back(k + suffix);
                for (const char* suffix : {"_d", "_s"}) optional.push_back(k + suffix);
                break;
            }
            case Quantity::InputCharge:
                out << "meas tran " << k << "_q integ i(v" << lower(t.pin) << ") from=0 to=" << number(stop) << "\n";
                names.push_back(k + "_q");
                break;
            case Quantity::OutputCharge:
                out << "meas tran " << k << "_q integ i(vhold) from=0 to=" << number(stop) << "\n";
                names.push_back(k + "_q");
                break;
        }
        out << "destroy all\n";
    }

    for (size_t i = 0; i < job.leakage_states.size(); ++i) {
        const auto& state = job.leakage_states[i];
        std::string k = "l" + std::to_string(i);
        set_inputs(state, nullptr);
        bool disabled = cell.logic.evaluate(state) == Level::Z;
        out << "alter @vpre[pwl] = " << constant_pwl(0) << "\n";
        out << "alter @vctl[pwl] = " << constant_pwl(disabled ? 1 : 0) << "\n";
        out << "op\n";
        out << "let " << k << "_p = -(" << number(vdd) << "*i(vvdd)";
        for (const auto& pin : cell.logic.inputs)
            if (state.at(pin)) out << " + " << number(vdd) << "*i(v" << lower(pin) << ")";
        out << ")\nlet " << k << "_s = -" << number(vdd) << "*i(vvdd)\n";
        out << "print " << k << "_p " << k << "_s\ndestroy all\n";
        names.push_back(k + "_p");
        names.push_back(k + "_s");
    }
    out << ".endc\n.end\n";
    return out.str();
}

// ngspice in its run folder, with the CPU time that it used
double run_ngspice(const std::string& program, const fs::path& folder, const std::string& deck_name,
                   const std::string& log_name) {
    pid_t pid = fork();
    if (pid < 0) throw InputError("cannot start ngspice");
    if (pid == 0) {
        if (chdir(folder.c_str()) != 0) _exit(126);
        int fd = open(log_name.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (fd < 0) _exit(126);
        dup2(fd, 1);
        dup2(fd, 2);
        int null_fd = open("/dev/null", O_RDONLY);
        if (null_fd >= 0) dup2(null_fd, 0);
        execlp(program.c_str(), program.c_str(), "-b", deck_name.c_str(), static_cast<char*>(nullptr));
        _exit(127);
    }
    int status = 0;
    struct rusage usage {};
    if (wait4(pid, &status, 0, &usage) < 0) throw InputError("lost the ngspice run " + (folder / deck_name).string());
    if (WIFEXITED(status) && WEXITSTATUS(status) == 127)
        throw InputError("cannot run " + program + " for " + (folder / deck_name).string());
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw InputError((folder / log_name).string() + ": ngspice stopped with status " + std::to_string(status));
    auto seconds = [](const timeval& t) { return t.tv_sec + t.tv_usec * 1e-6; };
    return seconds(usage.ru_utime) + seconds(usage.ru_stime);
}

void write_spiceinit(const fs::path& folder, const fs::path& pdk_root, const std::string& kit) {
    std::ofstream out(folder / ".spiceinit");
    out << "set num_threads=1\n";
    fs::path osdi = pdk_root / kit / "libs.tech/ngspice/osdi";
    for (const char* model : {"psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"}) {
        if (!fs::exists(osdi / model)) throw InputError((osdi / model).string() + ": missing compiled model");
        out << "osdi '" << (osdi / model).string() << "'\n";
    }
}

// Runs the jobs side by side, one worker a folder. Every job runs; the first failure is thrown after.
void run_jobs(std::vector<Job>& jobs, const std::vector<CellInput>& cells, const CharOptions& options,
              const std::vector<fs::path>& folders, int& run_counter) {
    std::atomic<size_t> next{0};
    std::mutex lock;
    std::vector<std::pair<size_t, std::string>> failures;
    int first_run = run_counter;
    run_counter += static_cast<int>(jobs.size());

    auto worker = [&](size_t w) {
        for (size_t j = next++; j < jobs.size(); j = next++) {
            Job& job = jobs[j];
            const CellInput& cell = cells[job.cell];
            try {
                std::vector<std::string> names, optional;
                std::string text = deck(job, cell, corners()[job.corner], options.pdk_root, options.kit, names, optional);
                std::string stem = "run" + std::to_string(first_run + static_cast<int>(j)) + "_" + cell.spec.name + "_" +
                                   corners()[job.corner].name + "_" + job.name;
                std::ofstream(folders[w] / (stem + ".sp")) << text;
                job.cpu_seconds = run_ngspice(options.ngspice, folders[w], stem + ".sp", stem + ".log");
                job.values = read_measures(folders[w] / (stem + ".log"), names, optional);
            } catch (const std::exception& error) {
                std::lock_guard<std::mutex> guard(lock);
                failures.push_back({job.cell, cell.spec.name + ": " + error.what()});
            }
        }
    };
    std::vector<std::thread> threads;
    for (size_t w = 0; w < folders.size(); ++w) threads.emplace_back(worker, w);
    for (auto& thread : threads) thread.join();
    if (!failures.empty()) {
        std::sort(failures.begin(), failures.end());
        throw InputError(failures.front().second);
    }
}

// plan and results of one cell at one corner
struct Screening {
    size_t arc = 0;
    bool rise = true;
    std::vector<std::vector<std::string>> keys;   // [stimulus][point]
};

struct Sweep {
    size_t arc = 0;
    bool rise = true;
    size_t stimulus = 0;
    size_t job = 0;
    std::vector<std::vector<std::string>> keys;   // [slew][load]
};

const std::vector<std::pair<size_t, size_t>> screening_points = {{3, 3}, {0, 0}, {0, 6}, {6, 0}, {6, 6}};

Transient arc_transient(const Arc& arc, const Stimulus& stimulus, bool y_rises, double slew, double load) {
    Transient t;
    t.quantity = arc.kind == ArcKind::Disable ? Quantity::Disable : Quantity::Edge;
    t.pin = arc.pin;
    t.start = stimulus.side;
    t.start[arc.pin] = !stimulus.input_rises;
    t.rises = stimulus.input_rises;
    t.slew_ns = slew;
    t.load_pf = load;
    t.y_rises = y_rises;
    if (arc.kind == ArcKind::Enable) t.precharge = !y_rises;
    return t;
}

// The energy leaves out the VDD leakage of the states before and after the input's midpoint, and the
// charge that the load drew from VDD up to the stop time, so a tail that has not quite settled adds
// nothing.
EdgeMeasure edge_measure(const Job& job, const std::string& key, const Transient& t, double vdd, const std::string& cell,
                         double leakage_before_w, double leakage_after_w) {
    const auto& v = job.values;
    double y_end = v.at(key + "_y");
    if (!settled(y_end, t.y_rises, vdd))
        throw InputError(cell + ": Y had not settled at the end of transient " + key + " of " + job.name + " (" +
                         number(y_end) + " V)");
    double stop = stop_ns(t) * 1e-9, middle = (start_ns + ramp_ns(t.slew_ns) / 2) * 1e-9;
    double supply = -vdd * v.at(key + "_q");
    double leakage = leakage_before_w * middle + leakage_after_w * (stop - middle);
    double load = t.y_rises ? vdd * v.at(key + "_l") : 0;
    EdgeMeasure m;
    m.delay = v.at(key + "_d") * 1e9;
    m.slew = v.at(key + "_s") * 1e9;
    m.energy = (supply - leakage - load) * 1e12;
    return m;
}

}  // namespace

std::string six_digits(double value) {
    std::ostringstream out;
    out << std::setprecision(6) << value;
    return out.str();
}

CharResult characterise(const CharOptions& options) {
    auto wall_start = std::chrono::steady_clock::now();
    if (options.workers < 1) throw InputError("the worker count must be at least 1");

    // cells
    std::vector<CellInput> cells;
    for (const auto& path : options.specs) {
        CellInput cell;
        cell.spec = load_spec(path);
        std::vector<std::string> inputs;
        for (const auto& pin : cell.spec.pins)
            if (!Netlist::is_supply(pin) && pin != "Y") inputs.push_back(pin);
        cell.logic = family_logic(cell.spec.family, inputs);
        cell.netlist = options.extracted / (cell.spec.name + ".spice");
        cell.subckt_ports = subckt_ports(cell.netlist, cell.spec.name);
        cell.area_um2 = lef_area_um2(options.lef / (cell.spec.name + ".lef"), cell.spec.name);
        cell.arcs = derive_arcs(cell.logic);
        cells.push_back(cell);
    }

    // worker folders
    std::vector<fs::path> folders;
    for (int w = 0; w < options.workers; ++w) {
        fs::path folder = options.out / "char" / ("worker" + std::to_string(w));
        fs::remove_all(folder);
        fs::create_directories(folder);
        write_spiceinit(folder, options.pdk_root, options.kit);
        folders.push_back(folder);
    }

    // first round: screening, sweeps of single side states, disable arcs, capacitance, leakage
    std::vector<Job> jobs;
    std::vector<std::vector<Screening>> screenings(cells.size() * corners().size());
    std::vector<std::vector<Sweep>> sweeps(cells.size() * corners().size());
    std::map<size_t, size_t> disable_job;
    std::vector<size_t> charge_job(cells.size() * corners().size());
    auto slot = [&](size_t c, size_t k) { return c * corners().size() + k; };

    auto add_sweep = [&](std::vector<Job>& list, size_t c, size_t k, size_t a, bool rise, size_t s) {
        const auto& arc = cells[c].arcs[a];
        Grid grid = kit_grid(cells[c].spec.drive);
        Job job;
        job.name = "sweep_" + arc.pin + "_" + std::to_string(a) + (rise ? "_rise_" : "_fall_") + std::to_string(s);
        job.cell = c;
        job.corner = k;
        Sweep sweep{a, rise, s, list.size(), {}};
        const auto& stimulus = (rise ? arc.rise : arc.fall)[s];
        for (size_t i = 0; i < grid.slews_ns.size(); ++i) {
            sweep.keys.emplace_back();
            for (size_t j = 0; j < grid.loads_pf.size(); ++j) {
                Transient t = arc_transient(arc, stimulus, rise, grid.slews_ns[i], grid.loads_pf[j]);
                t.key = "t" + std::to_string(job.transients.size());
                sweep.keys.back().push_back(t.key);
                job.transients.push_back(t);
            }
        }
        list.push_back(job);
        sweeps[slot(c, k)].push_back(sweep);
    };

    std::vector<std::pair<size_t, Screening>> screening_jobs;   // job index and plan
    for (size_t c = 0; c < cells.size(); ++c) {
        const auto& cell = cells[c];
        Grid grid = kit_grid(cell.spec.drive);
        for (size_t k = 0; k < corners().size(); ++k) {
            // timing arcs
            for (size_t a = 0; a < cell.arcs.size(); ++a) {
                const auto& arc = cell.arcs[a];
                if (arc.kind == ArcKind::Disable) continue;
                Job screen;
                screen.name = "screen_" + arc.pin + "_" + std::to_string(a);
                screen.cell = c;
                screen.corner = k;
                for (bool rise : {true, false}) {
                    const auto& stimuli = rise ? arc.rise : arc.fall;
                    if (stimuli.size() == 1) {
                        add_sweep(jobs, c, k, a, rise, 0);
                        continue;
                    }
                    Screening plan{a, rise, {}};
                    for (const auto& stimulus : stimuli) {
                        plan.keys.emplace_back();
                        for (auto [i, j] : screening_points) {
                            Transient t = arc_transient(arc, stimulus, rise, grid.slews_ns[i], grid.loads_pf[j]);
                            t.key = "t" + std::to_string(screen.transients.size());
                            plan.keys.back().push_back(t.key);
                            screen.transients.push_back(t);
                        }
                    }
                    screenings[slot(c, k)].push_back(plan);
                }
                if (!screen.transients.empty()) {
                    for (auto& plan : screenings[slot(c, k)])
                        if (plan.arc == a) screening_jobs.push_back({jobs.size(), plan});
                    jobs.push_back(screen);
                }
            }

            // disable arcs, load-independent
            Job disable;
            disable.name = "disable";
            disable.cell = c;
            disable.corner = k;
            disable.topology = Topology::Held;
            for (const auto& arc : cell.arcs) {
                if (arc.kind != ArcKind::Disable) continue;
                for (bool rise : {true, false})
                    for (const auto& stimulus : rise ? arc.rise : arc.fall)
                        for (double slew : grid.slews_ns) {
                            Transient t = arc_transient(arc, stimulus, rise, slew, 0);
                            t.key = "t" + std::to_string(disable.transients.size());
                            disable.transients.push_back(t);
                        }
            }
            if (!disable.transients.empty()) {
                disable_job[slot(c, k)] = jobs.size();
                jobs.push_back(disable);
            }

            // pin capacitance and leakage
            Job charge;
            charge.name = "capacitance_leakage";
            charge.cell = c;
            charge.corner = k;
            for (const auto& pin : cell.logic.inputs) {
                std::vector<std::string> others;
                for (const auto& name : cell.logic.inputs)
                    if (name != pin) others.push_back(name);
                for (const auto& side : all_states(others))
                    for (bool rises : {true, false}) {
                        Transient t;
                        t.quantity = Quantity::InputCharge;
                        t.key = "t" + std::to_string(charge.transients.size());
                        t.pin = pin;
                        t.start = side;
                        t.start[pin] = !rises;
                        t.rises = rises;
                        t.slew_ns = capacitance_slew_ns;
                        t.load_pf = grid.loads_pf.front() / cell.spec.drive;
                        charge.transients.push_back(t);
                    }
            }
            charge.leakage_states = all_states(cell.logic.inputs);
            charge_job[slot(c, k)] = jobs.size();
            jobs.push_back(charge);
        }
    }

    // three-state output capacitance, in a held deck of its own
    std::map<size_t, size_t> output_charge_job;
    for (size_t c = 0; c < cells.size(); ++c) {
        if (cells[c].logic.three_state.empty()) continue;
        for (size_t k = 0; k < corners().size(); ++k) {
            Job job;
            job.name = "output_capacitance";
            job.cell = c;
            job.corner = k;
            job.topology = Topology::Held;
            for (const auto& state : all_states(cells[c].logic.inputs)) {
                if (cells[c].logic.evaluate(state) != Level::Z) continue;
                for (bool rises : {true, false}) {
                    Transient t;
                    t.quantity = Quantity::OutputCharge;
                    t.key = "t" + std::to_string(job.transients.size());
                    t.pin = "Y";
                    t.start = state;
                    t.rises = rises;
                    t.slew_ns = capacitance_slew_ns;
                    job.transients.push_back(t);
                }
            }
            output_charge_job[slot(c, k)] = jobs.size();
            jobs.push_back(job);
        }
    }

    int run_counter = 0;
    run_jobs(jobs, cells, options, folders, run_counter);

    // second round: full sweeps of the side states that were the slowest at a screening point
    std::vector<std::vector<Sweep>> first_sweeps = sweeps;
    for (auto& list : sweeps) list.clear();
    std::vector<Job> second;
    for (const auto& [job_index, plan] : screening_jobs) {
        const Job& job = jobs[job_index];
        std::vector<std::vector<double>> delays;
        for (const auto& keys : plan.keys) {
            delays.emplace_back();
            for (const auto& key : keys) delays.back().push_back(job.values.at(key + "_d"));
        }
        for (size_t s : slowest_at_any_point(delays)) add_sweep(second, job.cell, job.corner, plan.arc, plan.rise, s);
    }
    run_jobs(second, cells, options, folders, run_counter);

    // tables
    CharResult result;
    result.workers = options.workers;
    for (size_t c = 0; c < cells.size(); ++c) {
        const auto& cell = cells[c];
        Grid grid = kit_grid(cell.spec.drive);
        for (size_t k = 0; k < corners().size(); ++k) {
            const Corner& corner = corners()[k];
            CellResult out;
            out.spec = cell.spec;
            out.logic = cell.logic;
            out.area_um2 = cell.area_um2;

            // VDD leakage of each state, which the energies leave out
            const Job& charge = jobs[charge_job[slot(c, k)]];
            std::map<std::string, double> supply_leakage;
            for (size_t i = 0; i < charge.leakage_states.size(); ++i)
                supply_leakage[condition(charge.leakage_states[i], cell.logic.inputs)] =
                    charge.values.at("l" + std::to_string(i) + "_s");

            // timing and energy
            for (size_t a = 0; a < cell.arcs.size(); ++a) {
                ArcResult arc_result{cell.arcs[a], {}, {}};
                for (bool rise : {true, false}) {
                    EdgeTables& tables = rise ? arc_result.rise : arc_result.fall;
                    tables.delay = tables.slew = tables.energy = Table(grid.slews_ns.size(), grid.loads_pf.size());
                    const auto& stimuli = rise ? cell.arcs[a].rise : cell.arcs[a].fall;
                    if (cell.arcs[a].kind == ArcKind::Disable) {
                        const Job& job = jobs[disable_job.at(slot(c, k))];
                        for (size_t i = 0; i < grid.slews_ns.size(); ++i) {
                            double delay = -1e9, slew = 0;
                            for (const auto& t : job.transients) {
                                if (t.pin != cell.arcs[a].pin || t.y_rises != rise || t.slew_ns != grid.slews_ns[i]) continue;
                                std::string arc = cell.spec.name + ": disable arc from " + t.pin + " with Y from " +
                                                  (rise ? "0" : "1") + " to Z at " + corner.name + ", " +
                                                  number(t.slew_ns) + " ns (transient " + t.key + " of " + job.name + ")";
                                EdgeMeasure m = disable_measure(job.values, t.key, arc);
                                if (m.delay > delay) {
                                    delay = m.delay;
                                    slew = m.slew;
                                }
                            }
                            for (size_t j = 0; j < grid.loads_pf.size(); ++j) {
                                tables.delay.values[i][j] = delay;
                                tables.slew.values[i][j] = slew;
                            }
                        }
                        for (const auto& stimulus : stimuli) tables.kept.push_back(condition(stimulus.side, cell.logic.inputs));
                        continue;
                    }
                    std::vector<std::pair<const Job*, const Sweep*>> swept;
                    for (const auto* list : {&first_sweeps[slot(c, k)], &sweeps[slot(c, k)]})
                        for (const auto& sweep : *list)
                            if (sweep.arc == a && sweep.rise == rise)
                                swept.push_back({list == &first_sweeps[slot(c, k)] ? &jobs[sweep.job] : &second[sweep.job], &sweep});
                    if (swept.empty()) throw InputError(cell.spec.name + ": no sweep of " + cell.arcs[a].pin + " at " + corner.name);
                    std::set<size_t> kept;
                    for (size_t i = 0; i < grid.slews_ns.size(); ++i)
                        for (size_t j = 0; j < grid.loads_pf.size(); ++j) {
                            std::vector<EdgeMeasure> measures;
                            std::vector<double> delays;
                            for (const auto& [job, sweep] : swept) {
                                const std::string& key = sweep->keys[i][j];
                                const Transient& t = job->transients[std::stoul(key.substr(1))];
                                InputState after = t.start;
                                after[t.pin] = t.rises;
                                measures.push_back(edge_measure(*job, key, t, corner.vdd, cell.spec.name,
                                                                supply_leakage.at(condition(t.start, cell.logic.inputs)),
                                                                supply_leakage.at(condition(after, cell.logic.inputs))));
                                delays.push_back(measures.back().delay);
                            }
                            size_t best = slowest(delays);
                            kept.insert(swept[best].second->stimulus);
                            tables.delay.values[i][j] = measures[best].delay;
                            tables.slew.values[i][j] = measures[best].slew;
                            tables.energy.values[i][j] = measures[best].energy;
                        }
                    for (size_t s : kept) tables.kept.push_back(condition(stimuli[s].side, cell.logic.inputs));
                }
                out.arcs.push_back(arc_result);
            }

            // capacitance
            auto capacitance_of = [&](const Job& job, const std::string& pin) {
                std::vector<double> rise, fall;
                for (const auto& t : job.transients) {
                    if (t.pin != pin) continue;
                    double farads = std::abs(job.values.at(t.key + "_q")) / corner.vdd;
                    (t.rises ? rise : fall).push_back(farads * 1e12);
                }
                if (rise.empty() || fall.empty()) throw InputError(cell.spec.name + ": no capacitance run of " + pin);
                Capacitance cap;
                auto mean = [](const std::vector<double>& v) { double s = 0; for (double x : v) s += x; return s / v.size(); };
                cap.rise = mean(rise);
                cap.fall = mean(fall);
                cap.rise_least = *std::min_element(rise.begin(), rise.end());
                cap.rise_most = *std::max_element(rise.begin(), rise.end());
                cap.fall_least = *std::min_element(fall.begin(), fall.end());
                cap.fall_most = *std::max_element(fall.begin(), fall.end());
                return cap;
            };
            for (const auto& pin : cell.logic.inputs) out.capacitance[pin] = capacitance_of(charge, pin);
            if (!cell.logic.three_state.empty())
                out.capacitance["Y"] = capacitance_of(jobs[output_charge_job.at(slot(c, k))], "Y");

            // leakage
            for (size_t i = 0; i < charge.leakage_states.size(); ++i)
                out.leakage.push_back({condition(charge.leakage_states[i], cell.logic.inputs),
                                       charge.values.at("l" + std::to_string(i) + "_p") * 1e12});

            result.corners[corner.name].push_back(out);

            // cost
            CellCost cost{cell.spec.name, corner.name, 0, 0, 0};
            for (const auto* list : {&jobs, &second})
                for (const auto& job : *list)
                    if (job.cell == c && job.corner == k) {
                        cost.transients += static_cast<int>(job.transients.size());
                        cost.runs += 1;
                        cost.cpu_seconds += job.cpu_seconds;
                    }
            result.costs.push_back(cost);
        }
    }
    result.wall_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - wall_start).count();
    return result;
}

}  // namespace ixsel

namespace ixsel {

namespace {

void write_file(const fs::path& path, const std::string& text) {
    fs::create_directories(path.parent_path());
    std::ofstream out(path);
    out << text;
    if (!out) throw InputError(path.string() + ": cannot write");
}

double middle(const Table& table) {
    size_t i = table.values.size() / 2, j = table.values.at(i).size() / 2;
    if (!table.values[i][j]) throw InputError("a table misses its middle point");
    return *table.values[i][j];
}

}  // namespace

std::vector<SpecifyPath> specify_paths(const CellResult& cell) {
    std::vector<SpecifyPath> paths;
    std::map<std::string, const ArcResult*> enable, disable;
    for (const auto& result : cell.arcs) {
        const Arc& arc = result.arc;
        if (arc.kind == ArcKind::Combinational) {
            if (arc.rise.empty() || arc.fall.empty()) throw InputError(cell.spec.name + ": arc from " + arc.pin + " lacks an edge");
            paths.push_back({arc.pin, arc.when, {middle(result.rise.delay), middle(result.fall.delay)}});
        } else {
            (arc.kind == ArcKind::Enable ? enable : disable)[arc.pin] = &result;
        }
    }
    for (const auto& [pin, on] : enable) {
        auto off = disable.find(pin);
        if (off == disable.end()) throw InputError(cell.spec.name + ": enable arc from " + pin + " without a disable arc");
        double z1 = middle(on->rise.delay), z0 = middle(on->fall.delay);
        double zero_z = middle(off->second->rise.delay), one_z = middle(off->second->fall.delay);
        paths.push_back({pin, "", {z1, z0, zero_z, z1, one_z, z0}});
    }
    return paths;
}

std::string characterisation_report(const CharResult& result) {
    std::ostringstream out;
    out << "<!-- characterisation.md: written by ixsel char -->\n";
    out << "# Characterisation\n\n";
    out << "ngspice runs of `ixsel char` on the extracted cells, " << result.workers << " workers, "
        << std::fixed << std::setprecision(1) << result.wall_seconds << " s of wall time.\n\n";
    out << "| cell | corner | ngspice runs | transients | CPU s |\n| --- | --- | ---: | ---: | ---: |\n";
    int transients = 0;
    double cpu = 0;
    for (const auto& cost : result.costs) {
        out << "| " << cost.cell << " | " << cost.corner << " | " << cost.runs << " | " << cost.transients << " | "
            << std::setprecision(1) << cost.cpu_seconds << " |\n";
        transients += cost.transients;
        cpu += cost.cpu_seconds;
    }
    out << "| all | both | | " << transients << " | " << std::setprecision(1) << cpu << " |\n\n";

    out << "Side states that fill each table:\n\n| cell | corner | arc | when | Y rise | Y fall |\n| --- | --- | --- | --- | --- | --- |\n";
    for (const auto& [corner, cells] : result.corners)
        for (const auto& cell : cells)
            for (const auto& arc : cell.arcs) {
                auto join = [](const std::vector<std::string>& states) {
                    std::string text;
                    for (const auto& s : states) text += (text.empty() ? "" : ", ") + (s.empty() ? std::string("-") : s);
                    return text;
                };
                out << "| " << cell.spec.name << " | " << corner << " | " << arc.arc.pin << " " << arc.arc.timing_type()
                    << " | " << (arc.arc.when.empty() ? "-" : arc.arc.when) << " | " << join(arc.rise.kept) << " | "
                    << join(arc.fall.kept) << " |\n";
            }
    return out.str();
}

void write_char_views(const CharResult& result, const CharOptions& options) {
    // every text first, so that a failure leaves the earlier views
    std::vector<std::pair<fs::path, std::string>> files;
    for (const auto& corner : corners()) {
        auto found = result.corners.find(corner.name);
        if (found == result.corners.end()) throw InputError("no cells characterised at " + corner.name);
        std::string library = "ixsel_" + corner.name;
        files.push_back({options.out / "lib" / (library + ".lib"), write_liberty(library, corner, found->second)});
    }
    for (const auto& cell : result.corners.at("tt")) {
        Netlist ports;
        ports.cell = cell.spec.name;
        ports.ports = cell.spec.pins;
        ports.inputs = cell.logic.inputs;
        ports.outputs = {cell.logic.output};
        files.push_back({options.out / "verilog" / (cell.spec.name + ".v"),
                         write_verilog(cell.spec, ports, specify_paths(cell))});
    }
    files.push_back({options.out / "reports" / "characterisation.md", characterisation_report(result)});

    for (const auto& [path, text] : files) write_file(fs::path(path.string() + ".new"), text);
    for (const auto& [path, text] : files) fs::rename(fs::path(path.string() + ".new"), path);
}

}  // namespace ixsel
