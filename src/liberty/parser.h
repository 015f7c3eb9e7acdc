#pragma once

#include <string>
#include <vector>

namespace arrivalcalc::liberty {

// One Liberty statement: "name : value;", "name(a, b);" or "name(a) { ... }"
struct Statement {
    enum class Kind { simple, complex, group };

    Kind kind = Kind::simple;
    std::string name;
    std::vector<std::string> values;            // the value, or the arguments, quotes removed
    std::vector<Statement> children;
    int line = 0;
};

// The file's one top-level group. Syntax errors name the file and line.
Statement parse_liberty(const std::string& text, const std::string& file_label);

}  // namespace arrivalcalc::liberty
