#include "util/text.h"

#include "util/error.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace arrivalcalc {

std::optional<double> parse_number(std::string_view text)
{
    if (text.empty() || text.size() > 64)
        return std::nullopt;

    // strtod needs a terminated copy, and accepts forms (hex, inf, nan, leading
    // blanks) that no netlist format allows, so those are refused first
    char buffer[65];
    for (std::size_t i = 0; i < text.size(); ++i) {
        char c = text[i];
        bool allowed = std::isdigit(static_cast<unsigned char>(c)) || c == '.' || c == '-' ||
                       c == '+' || c == 'e' || c == 'E';
        if (!allowed)
            return std::nullopt;
        buffer[i] = c;
    }
    buffer[text.size()] = '\0';

    errno = 0;
    char* end = nullptr;
    double value = std::strtod(buffer, &end);
    if (end != buffer + text.size() || errno == ERANGE || !std::isfinite(value))
        return std::nullopt;
    return value;
}

std::string read_file_text(const std::string& path)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw Error(path + ": cannot open file");
    std::ostringstream buffer;
    buffer << stream.rdbuf();
    if (stream.bad())
        throw Error(path + ": read error");
    return buffer.str();
}

std::string lowercase(std::string_view text)
{
    std::string result(text);
    for (char& c : result)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return result;
}

std::vector<std::string> split_words(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
        words.push_back(word);
    return words;
}

std::string join_words(const std::vector<std::string>& words, const std::string& separator)
{
    std::string text;
    for (std::size_t i = 0; i < words.size(); ++i)
        text += (i ? separator : "") + words[i];
    return text;
}

}  // namespace arrivalcalc
