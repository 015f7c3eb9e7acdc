#include "pending.h"

#include "util/error.h"
#include "util/text.h"

#include <sstream>

namespace arrivalcalc::bench {

namespace {

const std::string liberty_prefix = "arrivalcalc:liberty:";
const std::string present_suffix = "/present";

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
        std::vector<std::string> parts = split_words(line);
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

}  // namespace arrivalcalc::bench
