#include "characteristics.h"

#include "timing/arcs.h"
#include "util/error.h"

#include <algorithm>
#include <cstdio>
#include <exception>
#include <iomanip>

namespace arrivalcalc::bench {

namespace {

using dcalc::CharacteristicKind;

const std::vector<CharacteristicKind> every_kind = {
    CharacteristicKind::saturating,
    CharacteristicKind::resistor,
    CharacteristicKind::fallback_current_source,
    CharacteristicKind::fallback_few_loads,
    CharacteristicKind::fallback_slopes,
};

std::string fixed(double value, int digits)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

// "-" where the characteristic leaves the value unset
std::string optional_fixed(double value, int digits)
{
    return value > 0.0 ? fixed(value, digits) : "-";
}

std::string arc_label(const liberty::TimingArc& arc, const std::string& pin)
{
    std::string label = arc.related_pin + " -> " + pin;
    if (arc.timing_type != "combinational")
        label += " " + arc.timing_type;
    if (!arc.timing_sense.empty())
        label += " " + arc.timing_sense;
    if (!arc.when.empty())
        label += " when " + arc.when;
    return label;
}

std::string edge_name(bool rising)
{
    return rising ? "rise" : "fall";
}

}  // namespace

std::string ArcCharacteristic::name() const
{
    return cell + " " + arc + " " + edge_name(rising);
}

int LibraryCharacteristics::count(CharacteristicKind kind) const
{
    return static_cast<int>(std::count_if(edges.begin(), edges.end(), [&](const ArcCharacteristic& edge) {
        return edge.characteristic.kind == kind;
    }));
}

int LibraryCharacteristics::fallbacks() const
{
    return static_cast<int>(std::count_if(edges.begin(), edges.end(), [](const ArcCharacteristic& edge) {
        return edge.characteristic.fallback();
    }));
}

int LibraryCharacteristics::unsettled() const
{
    return static_cast<int>(std::count_if(edges.begin(), edges.end(), [](const ArcCharacteristic& edge) {
        return edge.characteristic.saturating() && !edge.characteristic.settled;
    }));
}

int LibraryCharacteristics::shaped() const
{
    return static_cast<int>(std::count_if(edges.begin(), edges.end(), [](const ArcCharacteristic& edge) {
        return edge.characteristic.saturating() && edge.characteristic.drive_shape != 1.0;
    }));
}

double LibraryCharacteristics::share(int count) const
{
    return edges.empty() ? 0.0 : 100.0 * count / static_cast<double>(edges.size());
}

LibraryCharacteristics library_characteristics(const liberty::Library& library)
{
    LibraryCharacteristics result;
    result.file = library.file;

    // edge levels
    dcalc::EdgeLevels levels[2];
    for (bool rising : {false, true}) {
        try {
            levels[rising] = dcalc::edge_levels(library.thresholds, rising);
        } catch (const Error& error) {
            throw Error(library.file + ": " + error.what());
        }
    }

    // The calculator times only output pins, and fits each arc and output
    // edge once whichever input edges launch it.
    for (const liberty::Cell& cell : library.cells) {
        bool timed = false;
        for (const liberty::Pin& pin : cell.pins) {
            if (pin.direction != "output")
                continue;
            for (const liberty::TimingArc& arc : pin.timing) {
                if (!timing::is_delay_arc(arc))
                    continue;
                std::string label = arc_label(arc, pin.name);
                bool counted = false;
                for (bool rising : {true, false}) {
                    ArcCharacteristic edge{cell.name, label, rising, {}};
                    try {
                        dcalc::DriverTables tables = timing::driver_tables(arc, rising);
                        if (!tables.delay)
                            continue;
                        edge.characteristic = dcalc::output_characteristic(tables, levels[rising]);
                    } catch (const std::exception& error) {
                        throw Error(library.file + ":" + std::to_string(arc.line) + ": " + edge.name() + ": " +
                                    error.what());
                    }
                    result.edges.push_back(edge);
                    counted = true;
                }
                if (counted) {
                    ++result.arcs;
                    timed = true;
                }
            }
        }
        if (timed)
            ++result.cells;
    }

    if (result.edges.empty())
        throw Error(library.file + ": no delay arc with a cell_rise or cell_fall table on any output pin");
    return result;
}

void write_characteristics(const LibraryCharacteristics& result, bool summary_only, std::ostream& out)
{
    out << result.file << "\n";

    // one line per arc edge
    if (!summary_only) {
        std::size_t cell_width = 4;
        std::size_t arc_width = 3;
        for (const ArcCharacteristic& edge : result.edges) {
            cell_width = std::max(cell_width, edge.cell.size());
            arc_width = std::max(arc_width, edge.arc.size());
        }
        out << std::left << std::setw(cell_width) << "cell" << "  " << std::setw(arc_width) << "arc"
            << "  edge" << std::right << std::setw(8) << "ratio" << std::setw(8) << "knee" << std::setw(12)
            << "rd_ohm" << std::setw(12) << "fit_slew_ps" << std::setw(13) << "zero_load_ds" << std::setw(7)
            << "drive" << "  kind\n";
        for (const ArcCharacteristic& edge : result.edges) {
            const dcalc::OutputCharacteristic& characteristic = edge.characteristic;
            out << std::left << std::setw(cell_width) << edge.cell << "  " << std::setw(arc_width) << edge.arc
                << "  " << std::setw(4) << edge_name(edge.rising) << std::right << std::setw(8)
                << optional_fixed(characteristic.slope_ratio, 3) << std::setw(8)
                << optional_fixed(characteristic.knee, 3) << std::setw(12)
                << optional_fixed(characteristic.resistance, 1) << std::setw(12)
                << fixed(characteristic.fit_slew * 1e12, 2) << std::setw(13)
                << optional_fixed(characteristic.internal_ratio, 2) << std::setw(7)
                << fixed(characteristic.drive_shape, 0) << "  " << dcalc::characteristic_name(characteristic.kind)
                << (characteristic.saturating() && !characteristic.settled ? ", not settled" : "") << "\n";
        }
    }

    // summary
    out << "cells " << result.cells << ", delay arcs " << result.arcs << ", arc edges " << result.edges.size()
        << "\n";
    auto row = [&](const std::string& label, int count) {
        out << "  " << std::left << std::setw(26) << label << std::right << std::setw(7) << count << std::setw(8)
            << fixed(result.share(count), 1) << "%\n";
    };
    row("arc edges", static_cast<int>(result.edges.size()));
    for (CharacteristicKind kind : every_kind)
        row(dcalc::characteristic_name(kind), result.count(kind));
    row("fallback, linear Rd", result.fallbacks());
    row("saturating, not settled", result.unsettled());
    row("saturating, shaped drive", result.shaped());

    out << "fallback arc edges: " << result.fallbacks() << "\n";
    for (const ArcCharacteristic& edge : result.edges) {
        if (edge.characteristic.fallback())
            out << "  " << edge.name() << "  " << dcalc::characteristic_name(edge.characteristic.kind) << "\n";
    }
    out << "not settled arc edges: " << result.unsettled() << "\n";
    for (const ArcCharacteristic& edge : result.edges) {
        if (edge.characteristic.saturating() && !edge.characteristic.settled)
            out << "  " << edge.name() << "  ratio " << fixed(edge.characteristic.slope_ratio, 3) << " against "
                << fixed(edge.characteristic.previous_ratio, 3) << " below\n";
    }
}

void characteristics(const CharacteristicsOptions& options, std::ostream& out)
{
    if (options.files.empty())
        throw Error("characteristics: no Liberty file given");

    for (std::size_t index = 0; index < options.files.size(); ++index) {
        const std::string& path = options.files[index];
        liberty::Library library;
        try {
            library = liberty::read_liberty(path);
        } catch (const std::exception& error) {
            // the reader's messages begin with the path, and any other gets it in front
            std::string message = error.what();
            if (message.rfind(path, 0) != 0)
                message = path + ": " + message;
            throw Error(message);
        }

        LibraryCharacteristics result = library_characteristics(library);
        if (index > 0)
            out << "\n";
        write_characteristics(result, options.summary, out);
        out.flush();
    }
}

}  // namespace arrivalcalc::bench
