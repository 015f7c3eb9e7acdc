#pragma once

#include <string>
#include <vector>

namespace arrivalcalc::write {

struct LadderLoad {
    std::string pin;                            // inst:pin, or a port
    int node = 0;                               // ladder node 1 to segments, 0 for the far end
};

// A uniform line cut into equal segments, with half a segment's capacitance
// at each end. A load's ladder node is the load pin itself.
struct Ladder {
    std::string design;
    std::string net;
    std::string driver;                         // inst:pin, or a port
    std::vector<LadderLoad> loads;
    double resistance = 0.0;                    // ohms, whole line
    double capacitance = 0.0;                   // farads, whole line
    int segments = 0;
};

// SPEF header in the lesson's units: 1 NS, 1 PF, 1 KOHM
std::string spef_header(const std::string& design, const std::string& program);

// SPEF text in 1 NS, 1 PF, 1 KOHM
std::string ladder_spef(const Ladder& ladder);

void write_ladder(const Ladder& ladder, const std::string& path);

}  // namespace arrivalcalc::write
