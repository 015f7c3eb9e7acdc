#pragma once

// Generated at build time by cmake/embed.cmake from tests/cases/lesson
namespace arrivalcalc::lesson {

extern const char netlist_text[];
extern const char spef_text[];
extern const char constraints_text[];

}  // namespace arrivalcalc::lesson
