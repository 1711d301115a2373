#include "writers/liberty.hpp"

#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

namespace fitswing {

namespace {

std::string number(double value) {
    if (!std::isfinite(value))
        throw std::invalid_argument("Liberty: a value is not a finite number");
    return fmt::format("{:.6g}", value);
}

std::string list(const std::vector<double>& values) {
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : ", ") + number(value);
    return text;
}

void check_index(const std::vector<double>& index, const std::string& what) {
    if (index.empty())
        throw std::invalid_argument("Liberty: " + what + " is empty");
    for (std::size_t i = 1; i < index.size(); ++i)
        if (!(index[i] > index[i - 1]))
            throw std::invalid_argument("Liberty: " + what + " does not increase");
}

std::string template_name(const LibertyTable& table, const std::string& kind) {
    return fmt::format("{}_{}x{}", kind, table.slews.size(), table.loads.size());
}

std::string table_text(const std::string& group, const LibertyTable& table, const std::string& kind,
                       const std::string& where) {
    check_index(table.slews, where + " " + group + " slews");
    check_index(table.loads, where + " " + group + " loads");
    if (table.values.size() != table.slews.size())
        throw std::invalid_argument(fmt::format("Liberty: {} {} has {} rows for {} slews", where, group,
                                                table.values.size(), table.slews.size()));
    std::string text = fmt::format("        {} ({}) {{\n", group, template_name(table, kind));
    text += fmt::format("          index_1 (\"{}\");\n", list(table.slews));
    text += fmt::format("          index_2 (\"{}\");\n", list(table.loads));
    text += "          values ( \\\n";
    for (std::size_t row = 0; row < table.values.size(); ++row) {
        if (table.values[row].size() != table.loads.size())
            throw std::invalid_argument(fmt::format("Liberty: {} {} row {} has {} values for {} loads", where, group,
                                                    row + 1, table.values[row].size(), table.loads.size()));
        text += fmt::format("            \"{}\"{}\n", list(table.values[row]),
                            row + 1 < table.values.size() ? ", \\" : " \\");
    }
    text += "          );\n        }\n";
    return text;
}

std::string templates(const LibertyLibrary& library) {
    std::vector<std::pair<std::size_t, std::size_t>> shapes;
    for (const auto& cell : library.cells)
        for (const auto& arc : cell.arcs) {
            std::pair<std::size_t, std::size_t> shape{arc.cell_rise.slews.size(), arc.cell_rise.loads.size()};
            bool seen = false;
            for (const auto& other : shapes)
                seen = seen || other == shape;
            if (!seen)
                shapes.push_back(shape);
        }
    std::string text;
    for (const auto& [rows, columns] : shapes) {
        std::string count = fmt::format("{}x{}", rows, columns);
        std::string index1, index2;
        for (std::size_t i = 0; i < rows; ++i)
            index1 += (i ? ", " : "") + std::to_string(i + 1);
        for (std::size_t i = 0; i < columns; ++i)
            index2 += (i ? ", " : "") + std::to_string(i + 1);
        text += fmt::format("  lu_table_template (delay_{}) {{\n", count);
        text += "    variable_1 : input_net_transition;\n";
        text += "    variable_2 : total_output_net_capacitance;\n";
        text += fmt::format("    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}\n", index1, index2);
        text += fmt::format("  power_lut_template (power_{}) {{\n", count);
        text += "    variable_1 : input_transition_time;\n";
        text += "    variable_2 : total_output_net_capacitance;\n";
        text += fmt::format("    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}\n", index1, index2);
    }
    return text;
}

std::string cell_text(const LibertyCell& cell) {
    if (cell.arcs.empty())
        throw std::invalid_argument("Liberty: cell " + cell.name + " has no arcs");
    std::string text = fmt::format("  cell ({}) {{\n", cell.name);
    text += fmt::format("    area : {};\n", number(cell.area));
    text += "    dont_use : true;\n";
    double mean = 0.0;
    for (const auto& leakage : cell.leakage)
        mean += leakage.value / static_cast<double>(cell.leakage.size());
    text += fmt::format("    cell_leakage_power : {};\n", number(mean));
    for (const auto& leakage : cell.leakage)
        text += fmt::format("    leakage_power () {{\n      value : {};\n      when : \"{}\";\n    }}\n",
                            number(leakage.value), leakage.when);
    for (const auto& input : cell.inputs) {
        text += fmt::format("    pin ({}) {{\n      direction : input;\n      capacitance : {};\n", input.name,
                            number(input.capacitance));
        if (input.max_transition > 0.0)
            text += fmt::format("      max_transition : {};\n", number(input.max_transition));
        text += "    }\n";
    }
    text += fmt::format("    pin ({}) {{\n      direction : output;\n      function : \"{}\";\n", cell.output,
                        cell.function);
    text += fmt::format("      max_capacitance : {};\n", number(cell.max_capacitance));
    for (const auto& arc : cell.arcs) {
        std::string where = cell.name + " " + arc.related;
        text += "      timing () {\n";
        text += fmt::format("        related_pin : \"{}\";\n", arc.related);
        text += fmt::format("        timing_sense : {};\n", arc.negative ? "negative_unate" : "positive_unate");
        text += "        timing_type : combinational;\n";
        text += table_text("cell_rise", arc.cell_rise, "delay", where);
        text += table_text("rise_transition", arc.rise_transition, "delay", where);
        text += table_text("cell_fall", arc.cell_fall, "delay", where);
        text += table_text("fall_transition", arc.fall_transition, "delay", where);
        text += "      }\n";
    }
    for (const auto& arc : cell.arcs) {
        std::string where = cell.name + " " + arc.related;
        text += "      internal_power () {\n";
        text += fmt::format("        related_pin : \"{}\";\n", arc.related);
        text += table_text("rise_power", arc.rise_power, "power", where);
        text += table_text("fall_power", arc.fall_power, "power", where);
        text += "      }\n";
    }
    text += "    }\n  }\n";
    return text;
}

}  // namespace

std::string liberty_text(const LibertyLibrary& library) {
    const Thresholds& levels = library.thresholds;
    std::string text = "/*\n";
    for (const auto& line : library.comment)
        text += " " + line + "\n";
    text += "*/\n";
    text += fmt::format("library ({}) {{\n", library.name);
    text += "  technology (cmos);\n";
    text += "  delay_model : table_lookup;\n";
    text += "  capacitive_load_unit (1,pf);\n";
    text += "  current_unit : \"1uA\";\n";
    text += "  leakage_power_unit : \"1pW\";\n";
    text += "  pulling_resistance_unit : \"1kohm\";\n";
    text += "  time_unit : \"1ns\";\n";
    text += "  voltage_unit : \"1V\";\n";
    for (const char* edge : {"rise", "fall"}) {
        text += fmt::format("  input_threshold_pct_{} : {};\n", edge, number(100 * levels.delay));
        text += fmt::format("  output_threshold_pct_{} : {};\n", edge, number(100 * levels.delay));
        text += fmt::format("  slew_lower_threshold_pct_{} : {};\n", edge, number(100 * levels.slew_lower));
        text += fmt::format("  slew_upper_threshold_pct_{} : {};\n", edge, number(100 * levels.slew_upper));
    }
    text += fmt::format("  slew_derate_from_library : {};\n", number(levels.slew_derate));
    text += "  default_cell_leakage_power : 0;\n";
    text += "  default_fanout_load : 1;\n";
    text += "  default_inout_pin_cap : 0.006;\n";
    text += "  default_input_pin_cap : 0.006;\n";
    text += "  default_output_pin_cap : 0;\n";
    text += "  default_leakage_power_density : 0;\n";
    text += "  nom_process : 1;\n";
    text += fmt::format("  nom_temperature : {};\n", number(library.temperature));
    text += fmt::format("  nom_voltage : {};\n", number(library.vdd));
    text += fmt::format("  operating_conditions ({}) {{\n    process : 1;\n    temperature : {};\n    voltage : {};\n  }}\n",
                        library.name, number(library.temperature), number(library.vdd));
    text += fmt::format("  default_operating_conditions : {};\n", library.name);
    text += templates(library);
    for (const auto& cell : library.cells)
        text += cell_text(cell);
    text += "}\n";
    return text;
}

}  // namespace fitswing
