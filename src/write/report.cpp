#include "write/report.h"

#include <algorithm>
#include <cstdio>
#include <string>
#include <vector>

namespace arrivalcalc::write {

namespace {

constexpr double pico = 1e12;
constexpr double femto = 1e15;
constexpr double picofarad = 1e12;

std::string format(const char* pattern, double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, pattern, value);
    return buffer;
}

std::string edge_name(bool rising)
{
    return rising ? "rise" : "fall";
}

std::string padded(const std::string& text, std::size_t width)
{
    return text.size() >= width ? text + " " : text + std::string(width - text.size(), ' ');
}

std::string characteristic_text(const dcalc::OutputCharacteristic& characteristic)
{
    using dcalc::CharacteristicKind;
    std::string fitted = " at " + format("%.3f ps", characteristic.fit_slew * pico) + " between " +
                         format("%.3f", characteristic.small_load * femto) + " and " +
                         format("%.3f fF", characteristic.large_load * femto);
    std::string ratio = "slope ratio " + format("%.3f", characteristic.slope_ratio);
    switch (characteristic.kind) {
    case CharacteristicKind::saturating:
        return ratio + ", knee " + format("%.3f", characteristic.knee) + ", " +
               format("%.1f ohm", characteristic.resistance) + fitted +
               (characteristic.settled ? ""
                                       : ", NOT SETTLED: ratio " + format("%.3f", characteristic.previous_ratio) +
                                             " over the loads below");
    case CharacteristicKind::resistor:
        return ratio + fitted + ", a resistor's: linear Rd";
    case CharacteristicKind::fallback_current_source:
        return ratio + fitted + ", FALLBACK to linear Rd: at or below a current source's";
    case CharacteristicKind::fallback_few_loads:
        return "FALLBACK to linear Rd: the delay table has fewer than two loads";
    case CharacteristicKind::fallback_slopes:
        return "FALLBACK to linear Rd: a table slope in load is not positive" + fitted;
    }
    return "unknown";
}

void net_header(const timing::NetResult& net, std::ostream& out)
{
    out << "net " << net.net << "\n";
    out << "  driver             " << net.driver.name();
    if (!net.driver.port())
        out << " (" << net.driver.cell << ")";
    out << "\n";
    if (net.open)
        out << "  open output        connected to nothing: the pin alone\n";
    if (net.parasitics)
        out << "  parasitics         *D_NET total " << format("%.3f fF", net.spef_total * femto) << ", "
            << net.node_count << " nodes, " << net.resistor_count << " resistors\n";
    else
        out << "  parasitics         none in the SPEF: pin capacitance only\n";
    if (net.spef_total_differs) {
        out << "  SPEF *D_NET total " << format("%.4f pF", net.spef_total * picofarad)
            << " differs from its capacitors' sum " << format("%.4f pF", net.spef_capacitor_sum * picofarad);
        if (net.spef_capacitor_sum > 0.0)
            out << " by " << format("%+.1f%%", 100.0 * (net.spef_total - net.spef_capacitor_sum) /
                                                   net.spef_capacitor_sum);
        out << "\n";
    }
    out << "  coupling           " << net.coupling_count << " coupling capacitors grounded, total "
        << format("%.3f fF", net.coupling_total * femto) << "\n";
    if (net.lumped)
        out << "  no resistor        lumped load, wire delays are zero\n";
    if (!net.constant.empty())
        out << "  constant           never switches, held by " << net.constant << "\n";
}

void edge_block(const timing::ArcResult& arc, const timing::EdgeResult& edge, std::ostream& out)
{
    bool ideal = arc.from_pin.empty() && arc.driving_cell.empty();
    out << "\n  arc "
        << (!arc.from_pin.empty()       ? arc.from_pin + " -> " + arc.to_pin
            : arc.driving_cell.empty() ? std::string("(input port)")
                                       : "(input port, driving cell " + arc.driving_cell + ")")
        << " " << edge_name(edge.rising);
    if (!arc.from_pin.empty() && edge.constant.empty())
        out << " from " << arc.from_pin << " " << edge_name(edge.input_rising);
    if (!arc.from_pin.empty())
        out << ", " << arc.timing_type << (arc.timing_sense.empty() ? "" : ", " + arc.timing_sense);
    if (edge.failed)
        out << "   FAILED: " << edge.failure;
    out << "\n";
    if (!edge.constant.empty()) {
        out << "    not timed        " << arc.from_pin << " is held by " << edge.constant << "\n";
        return;
    }

    out << "    input slew       " << format("%10.3f ps", edge.input_slew * pico)
        << (edge.ideal_clock.empty() ? "" : " (ideal clock " + edge.ideal_clock + ")") << "\n";
    out << "    capacitance      wire " << format("%.3f fF", edge.wire_capacitance * femto) << ", pins "
        << format("%.3f fF", edge.pin_capacitance * femto) << ", total "
        << format("%.3f fF", edge.total_capacitance * femto) << "\n";
    out << "    moments          y1 " << format("%.4f fF", edge.moments.y1 * femto) << ", y2 "
        << format("%.4f fF ps", edge.moments.y2 * femto * pico) << ", y3 "
        << format("%.4f fF ps^2", edge.moments.y3 * femto * pico * pico) << "\n";
    if (edge.pi.reduced)
        out << "    pi model         C2 " << format("%.3f fF", edge.pi.c2 * femto) << ", R "
            << format("%.2f ohm", edge.pi.resistance) << ", C1 " << format("%.3f fF", edge.pi.c1 * femto)
            << "\n";
    else if (edge.moments.y2 == 0.0)
        out << "    pi model         not reduced: no resistance, Ceff = y1\n";
    else
        out << "    pi model         not reduced: -y2/y1 " << format("%.3g s", edge.pi.time_constant)
            << " is below 1e-16 s, Ceff = y1\n";

    if (ideal) {
        out << "    driver           ideal ramp of the input slew\n";
    } else {
        const dcalc::CeffResult& ceff = edge.ceff;
        out << "    Ceff             " << format("%.3f fF", ceff.ceff * femto);
        if (edge.total_capacitance > 0.0)
            out << " (" << format("%.1f%%", 100.0 * ceff.ceff / edge.total_capacitance) << " of total)";
        out << ", " << ceff.iterations << " iterations, " << (ceff.converged ? "converged" : "NOT CONVERGED")
            << (ceff.outside ? ", outside the table: extrapolated" : "") << "\n";
        out << "    driver model     ramp " << format("%.3f ps", ceff.driver.source.duration * pico)
            << " from " << format("%.3f ps", ceff.driver.source.start * pico) << " behind "
            << format("%.1f ohm", ceff.driver.source.resistance);
        if (ceff.driver.source.knee > 0.0)
            out << ", saturating above " << format("%.3f", ceff.driver.source.knee) << " of the swing";
        if (ceff.driver.source.shape != 1.0)
            out << ", drive 1 - (1 - s)^" << format("%g", ceff.driver.source.shape)
                << " (zero-load delay " << format("%.2f", ceff.characteristic.internal_ratio)
                << " times its slew: behind an internal node)";
        out << "\n";
        out << "    output stage     " << characteristic_text(ceff.characteristic) << "\n";
        out << "    driver delay     " << format("%10.3f ps", ceff.delay * pico) << " (table at Ceff)\n";
        out << "    table slew       " << format("%10.3f ps", ceff.table_slew * pico) << " (at Ceff)\n";
    }
    if (!ideal)
        out << "    response delay   " << format("%10.3f ps", edge.response_delay * pico)
            << " (driver pin's middle crossing in the tree response)\n";
    out << "    driver-pin slew  " << format("%10.3f ps", edge.driver_pin_slew * pico) << " (tree response, "
        << edge.response_steps << " steps)\n";

    if (edge.loads.empty())
        return;
    std::size_t width = 8;
    for (const timing::LoadResult& load : edge.loads)
        width = std::max(width, load.pin.name().size() + 2);
    out << "    " << padded("load", width) << "  Elmore ps  wire delay ps  far-end slew ps  receiver\n";
    for (const timing::LoadResult& load : edge.loads) {
        out << "    " << padded(load.pin.name(), width) << format("%11.3f", load.elmore * pico)
            << format("%15.3f", load.wire_delay * pico) << format("%17.3f", load.far_end_slew * pico);
        if (load.receiver_delay)
            out << "  " << load.receiver_arc << " " << format("%.3f ps", *load.receiver_delay * pico)
                << " into " << (load.receiver_effective ? "Ceff " : "")
                << format("%.3f fF", load.receiver_load * femto) << " at "
                << format("%.3f ps", load.receiver_slew * pico) << (load.receiver_outside ? ", extrapolated" : "");
        if (load.receiver_failed)
            out << "  receiver arc FAILED";
        if (load.pin.port())
            out << "  port, load " << (load.port_load == "none" ? "NONE GIVEN" : "from " + load.port_load);
        out << "\n";
    }
}

}  // namespace

void unused_constraints(const timing::Constraints& constraints, const timing::Analysis& analysis,
                        std::ostream& out)
{
    if (constraints.unused.empty() && analysis.not_used.empty())
        return;

    // one line per command and file, with its line span
    out << "constraints not used by the delay calculation\n";
    std::size_t first = 0;
    while (first < constraints.unused.size()) {
        const timing::UnusedCommand& head = constraints.unused[first];
        std::size_t last = first;
        int count = 0;
        int low = head.line;
        int high = head.line;
        for (std::size_t i = first; i < constraints.unused.size(); ++i) {
            const timing::UnusedCommand& other = constraints.unused[i];
            if (other.command != head.command || other.file != head.file)
                break;
            ++count;
            low = std::min(low, other.line);
            high = std::max(high, other.line);
            last = i;
        }
        out << "  " << padded(head.command, 18) << count << (count == 1 ? " command, " : " commands, ") << head.file
            << (low == high ? " line " + std::to_string(low)
                            : " lines " + std::to_string(low) + " to " + std::to_string(high))
            << "\n";
        first = last + 1;
    }
    for (const timing::NotUsed& entry : analysis.not_used)
        out << "  " << padded(entry.command, 18) << entry.file << " line " << entry.line << ": " << entry.reason
            << "\n";
    out << "\n";
}

void arc_report(const timing::Analysis& analysis, std::ostream& out)
{
    for (const timing::NetResult& net : analysis.nets) {
        net_header(net, out);
        for (const timing::ArcResult& arc : net.arcs) {
            for (const timing::EdgeResult& edge : arc.edges)
                edge_block(arc, edge, out);
        }
        out << "\n";
    }
    if (analysis.failed_edges > 0)
        out << analysis.failed_edges << " arc edges FAILED\n";
}

void arc_csv(const timing::Analysis& analysis, std::ostream& out)
{
    const std::vector<std::string> columns = {
        "net", "driver", "driver_cell", "from_pin", "to_pin", "timing_type", "timing_sense", "edge",
        "input_edge", "status", "input_slew_ps", "wire_fF", "pin_fF", "total_fF", "coupling_count",
        "coupling_fF", "y1_fF", "y2_fF_ps", "y3_fF_ps2", "pi_reduced", "c2_fF", "r_ohm", "c1_fF", "ceff_fF",
        "ceff_share", "iterations", "converged", "ceff_extrapolated", "driver_delay_ps", "table_slew_ps",
        "driver_pin_slew_ps", "ramp_ps", "ramp_start_ps", "driver_ohm", "driver_knee", "drive_power", "characteristic",
        "slope_ratio", "characteristic_settled", "load", "load_cell", "load_pin_fF",
        "elmore_ps", "wire_delay_ps", "far_end_slew_ps", "receiver_arc", "receiver_load_fF", "receiver_load_is_ceff",
        "receiver_delay_ps", "receiver_slew_ps", "receiver_extrapolated", "port_load", "held_by",
        "spef_capacitor_sum_fF", "spef_total_flagged"};

    // a field with a comma or a quote is quoted, as RFC 4180 has it
    auto row = [&](const std::vector<std::string>& fields) {
        for (std::size_t i = 0; i < fields.size(); ++i) {
            const std::string& field = fields[i];
            out << (i ? "," : "");
            if (field.find_first_of(",\"\n") == std::string::npos) {
                out << field;
                continue;
            }
            out << '"';
            for (char c : field)
                out << (c == '"' ? "\"\"" : std::string(1, c));
            out << '"';
        }
        out << "\n";
    };
    auto number = [](double value) { return format("%.6g", value); };
    row(columns);

    // per net, empty without a *D_NET
    const std::size_t net_columns = 2;

    // a constant row: its status and the tie that holds it
    auto held = [&](std::vector<std::string> fields, const std::string& tie) {
        fields.resize(columns.size());
        fields[columns.size() - net_columns - 1] = tie;
        row(fields);
    };

    for (const timing::NetResult& net : analysis.nets) {
        std::vector<std::string> net_fields(net_columns, "");
        if (net.parasitics)
            net_fields = {number(net.spef_capacitor_sum * femto), net.spef_total_differs ? "1" : "0"};
        if (!net.constant.empty() && net.arcs.empty())
            held({net.net, net.driver.name(), net.driver.cell, "", net.driver.pin, "", "", "", "", "constant"},
                 net.constant);

        for (const timing::ArcResult& arc : net.arcs) {
            for (const timing::EdgeResult& edge : arc.edges) {
                const dcalc::CeffResult& ceff = edge.ceff;
                bool port = arc.from_pin.empty() && arc.driving_cell.empty();
                if (!edge.constant.empty()) {
                    held({net.net, net.driver.name(), net.driver.cell, arc.from_pin, arc.to_pin, arc.timing_type,
                          arc.timing_sense, edge_name(edge.rising), "", "constant"},
                         edge.constant);
                    continue;
                }
                std::vector<std::string> fields = {
                    net.net, net.driver.name(), arc.driving_cell.empty() ? net.driver.cell : arc.driving_cell,
                    arc.from_pin, arc.to_pin, arc.timing_type,
                    arc.timing_sense, edge_name(edge.rising), edge_name(edge.input_rising),
                    edge.failed ? "failed" : "ok", number(edge.input_slew * pico),
                    number(edge.wire_capacitance * femto), number(edge.pin_capacitance * femto),
                    number(edge.total_capacitance * femto), std::to_string(net.coupling_count),
                    number(net.coupling_total * femto), number(edge.moments.y1 * femto),
                    number(edge.moments.y2 * femto * pico), number(edge.moments.y3 * femto * pico * pico),
                    edge.pi.reduced ? "1" : "0", number(edge.pi.c2 * femto), number(edge.pi.resistance),
                    number(edge.pi.c1 * femto)};
                if (port) {
                    fields.insert(fields.end(), 7, "");
                    fields.push_back(number(edge.driver_pin_slew * pico));
                    fields.insert(fields.end(), 8, "");
                } else {
                    std::vector<std::string> driver = {
                        number(ceff.ceff * femto),
                        edge.total_capacitance > 0.0 ? number(ceff.ceff / edge.total_capacitance) : "",
                        std::to_string(ceff.iterations), ceff.converged ? "1" : "0", ceff.outside ? "1" : "0",
                        number(ceff.delay * pico), number(ceff.table_slew * pico),
                        number(edge.driver_pin_slew * pico), number(ceff.driver.source.duration * pico),
                        number(ceff.driver.source.start * pico), number(ceff.driver.source.resistance),
                        number(ceff.driver.source.knee), number(ceff.driver.source.shape),
                        dcalc::characteristic_name(ceff.characteristic.kind),
                        number(ceff.characteristic.slope_ratio), ceff.characteristic.settled ? "1" : "0"};
                    fields.insert(fields.end(), driver.begin(), driver.end());
                }

                if (edge.loads.empty()) {
                    fields.resize(columns.size() - net_columns);
                    fields.insert(fields.end(), net_fields.begin(), net_fields.end());
                    row(fields);
                    continue;
                }
                for (const timing::LoadResult& load : edge.loads) {
                    std::vector<std::string> line = fields;
                    std::vector<std::string> tail = {
                        load.pin.name(), load.pin.cell, number(load.pin_capacitance * femto),
                        number(load.elmore * pico), number(load.wire_delay * pico),
                        number(load.far_end_slew * pico), load.receiver_arc,
                        load.receiver_delay ? number(load.receiver_load * femto) : "",
                        load.receiver_delay ? (load.receiver_effective ? "1" : "0") : "",
                        load.receiver_delay ? number(*load.receiver_delay * pico) : "",
                        load.receiver_delay ? number(load.receiver_slew * pico) : "",
                        load.receiver_delay ? (load.receiver_outside ? "1" : "0") : "", load.port_load, ""};
                    line.insert(line.end(), tail.begin(), tail.end());
                    line.insert(line.end(), net_fields.begin(), net_fields.end());
                    row(line);
                }
            }
        }
    }
}

}  // namespace arrivalcalc::write
