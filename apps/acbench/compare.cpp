#include "compare.h"

#include "util/error.h"

#include <algorithm>
#include <cmath>

namespace arrivalcalc::bench {

namespace {

void check_finite(double calculated, double reference, const std::string& label)
{
    if (!std::isfinite(calculated) || !std::isfinite(reference))
        throw Error(label + ": a figure is not a finite number");
}

}  // namespace

double Allowance::of(double reference) const
{
    return std::max(relative * std::abs(reference), absolute);
}

double Allowance::ratio(double calculated, double reference) const
{
    check_finite(calculated, reference, "allowance");
    return std::abs(calculated - reference) / of(reference);
}

void Worst::consider(double calculated, double reference, const Allowance& allowance, const std::string& label)
{
    check_finite(calculated, reference, label);
    double candidate = allowance.ratio(calculated, reference);
    if (found && candidate <= ratio)
        return;

    found = true;
    ratio = candidate;
    error = calculated - reference;
    percent = reference != 0.0 ? 100.0 * error / std::abs(reference) : 0.0;
    where = label;
}

void Spread::consider(double calculated, double reference)
{
    check_finite(calculated, reference, "spread");
    found = true;
    picoseconds = std::max(picoseconds, std::abs(calculated - reference) * 1e12);
    if (reference != 0.0)
        percent = std::max(percent, 100.0 * std::abs(calculated - reference) / std::abs(reference));
}

}  // namespace arrivalcalc::bench
