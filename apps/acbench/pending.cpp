#include "pending.h"

#include "cells.h"
#include "util/error.h"
#include "util/text.h"

#include <sstream>

namespace arrivalcalc::bench {

namespace {

const std::string liberty_prefix = "arrivalcalc:liberty:";
const std::string present_suffix = "/present";

std::vector<std::string> words(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> result;
    for (std::string word; stream >> word;)
        result.push_back(word);
    return result;
}

}  // namespace

std::vector<PendingRow> parse_pending(const std::string& text, const std::string& file_label)
{
    std::vector<PendingRow> rows;
    std::istringstream stream(text);
    std::string line;
    for (int number = 1; std::getline(stream, line); ++number) {
        std::size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#')
            continue;

        // key, then its reason in three words or more
        std::vector<std::string> parts = words(line);
        if (parts[0].find(':') == std::string::npos)
            fail_at(file_label, number, "key '" + parts[0] + "' is not NAME:CHECK[:ITEM]");
        if (parts.size() < 4)
            fail_at(file_label, number, parts[0] + " needs its reason in three words or more");

        PendingRow row;
        row.key = parts[0];
        row.line = number;
        std::size_t start = line.find(parts[1], line.find(parts[0]) + parts[0].size());
        row.reason = line.substr(start);
        while (!row.reason.empty() && (row.reason.back() == '\r' || row.reason.back() == ' '))
            row.reason.pop_back();
        rows.push_back(row);
    }
    return rows;
}

std::vector<PendingRow> read_pending(const std::string& path)
{
    return parse_pending(read_file_text(path), path);
}

std::map<std::string, std::string> cells_left_out(const std::vector<PendingRow>& rows, const std::string& corner)
{
    std::map<std::string, std::string> result;
    std::string ending = "/" + corner + present_suffix;
    for (const PendingRow& row : rows) {
        if (row.key.rfind(liberty_prefix, 0) != 0)
            continue;
        std::string item = row.key.substr(liberty_prefix.size());
        if (item.size() <= ending.size() || item.compare(item.size() - ending.size(), ending.size(), ending) != 0)
            continue;
        result[item.substr(0, item.size() - ending.size())] = row.reason;
    }
    return result;
}

std::map<std::string, std::string> read_extraction_modes(const std::string& path)
{
    std::map<std::string, std::string> modes;
    std::istringstream stream(read_file_text(path));
    std::string line;
    for (int number = 1; std::getline(stream, line); ++number) {
        std::vector<std::string> parts = words(line);
        if (parts.empty() || parts[0][0] == '#')
            continue;
        if (parts.size() < 2)
            fail_at(path, number, "expected a cell and its extraction mode");
        const std::string& mode = parts[1];
        if (mode != "rc" && mode != "c")
            fail_at(path, number, parts[0] + " has extraction mode '" + mode + "', not rc or c");
        if (!modes.emplace(parts[0], mode).second)
            fail_at(path, number, parts[0] + " is listed twice");
    }
    return modes;
}

void check_extraction(const std::map<std::string, std::string>& modes, const std::vector<PendingRow>& rows,
                      const std::vector<std::string>& cells, const std::string& report_path)
{
    for (const std::string& cell : cells) {
        std::string name = short_name(cell);
        auto mode = modes.find(name);
        if (mode == modes.end())
            throw Error(report_path + ": no extraction of " + name);
        if (mode->second == "rc")
            continue;

        bool listed = false;
        for (const PendingRow& row : rows)
            listed = listed || row.key == "extract:rc:" + name;
        if (!listed)
            throw Error(report_path + ": " + name + " was extracted with C only and is not on the pending list as extract:rc:" + name);
    }
}

}  // namespace arrivalcalc::bench
