#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace arrivalcalc::bench {

struct PendingRow {
    std::string key;
    std::string reason;
    int line = 0;
};

std::vector<PendingRow> read_pending(const std::string& path);
std::vector<PendingRow> parse_pending(const std::string& text, const std::string& file_label);

// Cells listed as arrivalcalc:liberty:CELL/CORNER/present, to be left out of that corner's Liberty
std::map<std::string, std::string> cells_left_out(const std::vector<PendingRow>& rows, const std::string& corner);

}  // namespace arrivalcalc::bench
