#pragma once

#include <optional>
#include <string>
#include <string_view>

namespace arrivalcalc {

// Whole string as a finite number, or nothing
std::optional<double> parse_number(std::string_view text);

std::string read_file_text(const std::string& path);

std::string lowercase(std::string_view text);

}  // namespace arrivalcalc
