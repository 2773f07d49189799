// Characterisation of extracted cells with ngspice: timing and energy tables, pin capacitance and
// leakage at the tt and ss corners. Every table is swept by ngspice runs that the characteriser
// writes and runs side by side, one run folder a worker.
#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "logic.hpp"
#include "spec.hpp"
#include "verilog.hpp"

namespace ixsel {

struct Corner {
    std::string name;
    std::string models;   // section of the kit's cornerMOSlv.lib
    double vdd = 0;
    double temperature = 0;
};
const std::vector<Corner>& corners();

// The kit's index grids; loads grow with the drive.
struct Grid {
    std::vector<double> slews_ns;
    std::vector<double> loads_pf;
};
Grid kit_grid(int drive);

// A table of the grid, slews by rows, loads by columns; a point not yet measured is empty.
struct Table {
    std::vector<std::vector<std::optional<double>>> values;
    Table() = default;
    Table(size_t rows, size_t columns) : values(rows, std::vector<std::optional<double>>(columns)) {}
};

struct EdgeTables {
    Table delay, slew, energy;
    std::vector<std::string> kept;   // the side states that fill the table, as Liberty conditions
};

struct ArcResult {
    Arc arc;
    EdgeTables rise, fall;
};

struct Capacitance {
    double rise = 0, fall = 0;
    double rise_least = 0, rise_most = 0, fall_least = 0, fall_most = 0;
    double mean() const { return (rise + fall) / 2; }
};

struct Leakage {
    std::string when;
    double power_pw = 0;
};

struct CellResult {
    CellSpec spec;
    CellLogic logic;
    double area_um2 = 0;
    std::vector<ArcResult> arcs;
    std::map<std::string, Capacitance> capacitance;   // inputs, and Y of a three-state cell
    std::vector<Leakage> leakage;
};

// One measured transient of an arc: its delay and slew in ns and its internal energy in pJ.
struct EdgeMeasure {
    double delay = 0, slew = 0, energy = 0;
};

// A number with six significant digits, as the decks and the Liberty write it.
std::string six_digits(double value);

// Whether Y ends within settle_share of VDD of the rail that its edge goes to.
inline constexpr double settle_share = 0.1;
bool settled(double y_end, bool y_rises, double vdd);

// The disable delay and transition in ns of one transient from the measures KEY_d, KEY_s and KEY_e, where
// KEY_e is the held current at the end of the run as a share of its value before the edge. A current that
// does not end below disable_share, or never falls through it, throws InputError with ARC, which names
// the cell and the arc.
inline constexpr double disable_share = 0.1;
EdgeMeasure disable_measure(const std::map<std::string, double>& values, const std::string& key, const std::string& arc);

// The stimuli that are the slowest at any of the screening points. delays[s][p] is stimulus s at point p.
std::vector<size_t> slowest_at_any_point(const std::vector<std::vector<double>>& delays);

// For each point, the stimulus whose delay is the greatest; the first of equal ones.
size_t slowest(const std::vector<double>& delays);

// Reads the "name = value" lines of an ngspice log. Throws InputError naming the log on an error line
// or when a name is missing or its value is not a number. Optional names are read where they are found.
std::map<std::string, double> read_measures(const std::filesystem::path& log, const std::vector<std::string>& names,
                                            const std::vector<std::string>& optional = {});

struct CharOptions {
    std::vector<std::filesystem::path> specs;
    std::filesystem::path extracted = "build/extracted";
    std::filesystem::path lef = "build/lef";
    std::filesystem::path out = "build";
    std::filesystem::path pdk_root;
    std::string kit = "ihp-sg13g2";
    int workers = 1;
    std::string ngspice = "ngspice";
};

struct CellCost {
    std::string cell, corner;
    int transients = 0;
    int runs = 0;
    double cpu_seconds = 0;
};

struct CharResult {
    std::map<std::string, std::vector<CellResult>> corners;   // by corner, cells in spec order
    std::vector<CellCost> costs;
    double wall_seconds = 0;
    int workers = 0;
};

// Characterises every cell at every corner. Throws InputError naming the cell on any failed run.
CharResult characterise(const CharOptions& options);

// The Verilog module paths of a cell: the tt delays at the middle grid point.
std::vector<SpecifyPath> specify_paths(const CellResult& cell);

std::string characterisation_report(const CharResult& result);

// Writes OUT/lib/ixsel_CORNER.lib, OUT/verilog/CELL.v with specify delays and
// OUT/reports/characterisation.md, all or none.
void write_char_views(const CharResult& result, const CharOptions& options);

}  // namespace ixsel
