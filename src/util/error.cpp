#include "util/error.h"

namespace arrivalcalc {

void fail_at(const std::string& file, int line, const std::string& message)
{
    throw Error(file + ":" + std::to_string(line) + ": " + message);
}

}  // namespace arrivalcalc
