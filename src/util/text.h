#pragma once

#include <optional>
#include <string>
#include <string_view>
#include <vector>

namespace arrivalcalc {

// Whole string as a finite number, or nothing
std::optional<double> parse_number(std::string_view text);

std::string read_file_text(const std::string& path);

std::string lowercase(std::string_view text);

// Whitespace-separated words of a line
std::vector<std::string> split_words(const std::string& line);

std::string join_words(const std::vector<std::string>& words, const std::string& separator);

}  // namespace arrivalcalc
