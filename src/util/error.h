#pragma once

#include <stdexcept>
#include <string>

namespace arrivalcalc {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// "file:line: message"
[[noreturn]] void fail_at(const std::string& file, int line, const std::string& message);

}  // namespace arrivalcalc
