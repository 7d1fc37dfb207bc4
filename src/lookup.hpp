// Device table lookup
#pragma once

#include "util.hpp"

namespace etch {

// One quantity tabulated over named axes
struct Grid {
    std::vector<std::string> names;         // axis names, e.g. {"temp_c", "vds_v", "vgs_v"}
    std::vector<std::vector<double>> axes;  // each strictly increasing, at least two points
    std::vector<double> values;             // row-major, last axis fastest
    std::string what;                       // for messages, e.g. "build/devices/X.json tt id_a"

    // Multilinear in the enclosing cell; the top end of an axis is inside, and nothing outside is extrapolated
    double at(const std::vector<double>& point) const;
};

// Reads {"axes": ["temp_c", "vds_v"], "temp_c": [...], "vds_v": [...], "values": nested arrays}
Grid grid_from_json(const json& value, const std::string& what);

// The grid at file["corners"][corner][quantity] of a device file from the devices stage
Grid device_grid(const fs::path& file, const std::string& corner, const std::string& quantity);

}  // namespace etch
