#include "liberty.hpp"

#include <cmath>
#include <sstream>

#include "rules.hpp"

namespace ixsel {

namespace {

std::string number(double value) { return six_digits(value); }

std::string list(const std::vector<double>& values) {
    std::string text;
    for (size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + number(values[i]);
    return text;
}

void write_table(std::ostream& out, const std::string& name, const std::string& template_name, const Table& table,
                 const Grid& grid, const std::string& where) {
    if (table.values.size() != grid.slews_ns.size()) throw InputError(where + ": " + name + " has the wrong count of rows");
    out << "        " << name << " (" << template_name << ") {\n";
    out << "          index_1 (\"" << list(grid.slews_ns) << "\");\n";
    out << "          index_2 (\"" << list(grid.loads_pf) << "\");\n";
    out << "          values ( \\\n";
    for (size_t i = 0; i < table.values.size(); ++i) {
        const auto& row = table.values[i];
        if (row.size() != grid.loads_pf.size()) throw InputError(where + ": " + name + " has the wrong count of columns");
        std::vector<double> numbers;
        for (size_t j = 0; j < row.size(); ++j) {
            if (!row[j] || !std::isfinite(*row[j]))
                throw InputError(where + ": " + name + " misses the point at slew " + number(grid.slews_ns[i]) +
                                 " ns, load " + number(grid.loads_pf[j]) + " pF");
            numbers.push_back(*row[j]);
        }
        out << "            \"" << list(numbers) << "\"" << (i + 1 < table.values.size() ? ", \\\n" : " \\\n");
    }
    out << "          );\n        }\n";
}

void write_capacitance(std::ostream& out, const Capacitance& cap) {
    out << "      capacitance : " << number(cap.mean()) << ";\n";
    out << "      rise_capacitance : " << number(cap.rise) << ";\n";
    out << "      rise_capacitance_range (" << number(cap.rise_least) << ", " << number(cap.rise_most) << ");\n";
    out << "      fall_capacitance : " << number(cap.fall) << ";\n";
    out << "      fall_capacitance_range (" << number(cap.fall_least) << ", " << number(cap.fall_most) << ");\n";
}

}  // namespace

std::string write_liberty(const std::string& library, const Corner& corner, const std::vector<CellResult>& cells) {
    Grid x1 = kit_grid(1);
    std::ostringstream out;
    out << "/* " << library << ".lib: written by ixsel char from ngspice runs on the extracted cells */\n";
    out << "library (" << library << ") {\n";
    out << "  delay_model : table_lookup;\n";
    out << "  capacitive_load_unit (1,pf);\n";
    out << "  current_unit : \"1uA\";\n";
    out << "  leakage_power_unit : \"1pW\";\n";
    out << "  pulling_resistance_unit : \"1kohm\";\n";
    out << "  time_unit : \"1ns\";\n";
    out << "  voltage_unit : \"1V\";\n";
    out << "  input_threshold_pct_fall : 50;\n  input_threshold_pct_rise : 50;\n";
    out << "  output_threshold_pct_fall : 50;\n  output_threshold_pct_rise : 50;\n";
    out << "  slew_lower_threshold_pct_fall : 20;\n  slew_lower_threshold_pct_rise : 20;\n";
    out << "  slew_upper_threshold_pct_fall : 80;\n  slew_upper_threshold_pct_rise : 80;\n";
    out << "  slew_derate_from_library : 1;\n";
    out << "  nom_process : 1;\n";
    out << "  nom_temperature : " << number(corner.temperature) << ";\n";
    out << "  nom_voltage : " << number(corner.vdd) << ";\n";
    out << "  default_max_transition : " << number(x1.slews_ns.back()) << ";\n";
    out << "  operating_conditions (" << library << ") {\n";
    out << "    process : 1;\n    temperature : " << number(corner.temperature) << ";\n    voltage : " << number(corner.vdd)
        << ";\n  }\n";
    out << "  default_operating_conditions : " << library << ";\n";
    out << "  lu_table_template (delay_7x7) {\n";
    out << "    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n";
    out << "    index_1 (\"" << list(x1.slews_ns) << "\");\n    index_2 (\"" << list(x1.loads_pf) << "\");\n  }\n";
    out << "  power_lut_template (energy_7x7) {\n";
    out << "    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n";
    out << "    index_1 (\"" << list(x1.slews_ns) << "\");\n    index_2 (\"" << list(x1.loads_pf) << "\");\n  }\n";

    for (const auto& cell : cells) {
        Grid grid = kit_grid(cell.spec.drive);
        const std::string& name = cell.spec.name;
        if (cell.leakage.empty()) throw InputError(name + ": no leakage state");
        double leakage_sum = 0;
        for (const auto& state : cell.leakage) leakage_sum += state.power_pw;

        out << "  cell (" << name << ") {\n";
        out << "    area : " << number(cell.area_um2) << ";\n";
        out << "    cell_leakage_power : " << number(leakage_sum / cell.leakage.size()) << ";\n";
        for (const auto& state : cell.leakage)
            out << "    leakage_power () {\n      value : " << number(state.power_pw) << ";\n      when : \"" << state.when
                << "\";\n    }\n";

        for (const auto& pin : cell.logic.inputs) {
            auto cap = cell.capacitance.find(pin);
            if (cap == cell.capacitance.end()) throw InputError(name + ": no capacitance of " + pin);
            out << "    pin (" << pin << ") {\n      direction : input;\n";
            write_capacitance(out, cap->second);
            out << "      max_transition : " << number(grid.slews_ns.back()) << ";\n    }\n";
        }

        out << "    pin (" << cell.logic.output << ") {\n      direction : output;\n";
        out << "      function : \"" << cell.logic.function << "\";\n";
        if (!cell.logic.three_state.empty()) {
            out << "      three_state : \"" << cell.logic.three_state << "\";\n";
            auto cap = cell.capacitance.find(cell.logic.output);
            if (cap == cell.capacitance.end()) throw InputError(name + ": no capacitance of the three-state output");
            write_capacitance(out, cap->second);
        }
        out << "      max_capacitance : " << number(grid.loads_pf.back()) << ";\n";
        for (const auto& result : cell.arcs) {
            const Arc& arc = result.arc;
            std::string where = name + " " + arc.pin + " " + arc.timing_type() + (arc.when.empty() ? "" : " when " + arc.when);
            out << "      timing () {\n";
            out << "        related_pin : \"" << arc.pin << "\";\n";
            out << "        timing_sense : " << arc.sense() << ";\n";
            out << "        timing_type : " << arc.timing_type() << ";\n";
            if (!arc.when.empty()) out << "        when : \"" << arc.when << "\";\n";
            if (!arc.rise.empty()) {
                write_table(out, "cell_rise", "delay_7x7", result.rise.delay, grid, where);
                write_table(out, "rise_transition", "delay_7x7", result.rise.slew, grid, where);
            }
            if (!arc.fall.empty()) {
                write_table(out, "cell_fall", "delay_7x7", result.fall.delay, grid, where);
                write_table(out, "fall_transition", "delay_7x7", result.fall.slew, grid, where);
            }
            out << "      }\n";
        }
        for (const auto& result : cell.arcs) {
            const Arc& arc = result.arc;
            if (arc.kind == ArcKind::Disable) continue;
            std::string where = name + " " + arc.pin + " energy" + (arc.when.empty() ? "" : " when " + arc.when);
            out << "      internal_power () {\n";
            out << "        related_pin : \"" << arc.pin << "\";\n";
            if (!arc.when.empty()) out << "        when : \"" << arc.when << "\";\n";
            if (!arc.rise.empty()) write_table(out, "rise_power", "energy_7x7", result.rise.energy, grid, where);
            if (!arc.fall.empty()) write_table(out, "fall_power", "energy_7x7", result.fall.energy, grid, where);
            out << "      }\n";
        }
        out << "    }\n  }\n";
    }
    out << "}\n";
    return out.str();
}

}  // namespace ixsel
