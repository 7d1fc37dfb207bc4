// Device table lookup
#include "lookup.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>

namespace etch {

namespace {

std::string index_text(const std::vector<size_t>& index) {
    std::string text;
    for (size_t i : index) text += "[" + std::to_string(i) + "]";
    return text;
}

std::string joined(const std::vector<std::string>& names) {
    std::string text;
    for (const auto& name : names) text += (text.empty() ? "" : ", ") + name;
    return text;
}

// Print a coordinate with the fewest digits that read back to it, so a point just past an end
// does not print as the end itself
std::string coordinate_text(double value) {
    for (int digits = 6; digits < 17; ++digits) {
        std::string text = format_g(value, digits);
        if (std::strtod(text.c_str(), nullptr) == value) return text;
    }
    return format_g(value, 17);
}

// Read one axis's points
std::vector<double> read_axis(const json& table, const std::string& name, const std::string& what) {
    if (!table.contains(name) || !table.at(name).is_array()) throw Error(what + ": axis " + name + " has no array of points");
    std::vector<double> axis;
    for (const auto& point : table.at(name)) {
        if (!point.is_number() || !std::isfinite(point.get<double>()))
            throw Error(what + ": axis " + name + " holds " + point.dump() + ", not a finite number");
        axis.push_back(point.get<double>());
    }
    if (axis.size() < 2)
        throw Error(what + ": axis " + name + " needs at least two points, not " + std::to_string(axis.size()));
    for (size_t i = 1; i < axis.size(); ++i)
        if (!(axis[i] > axis[i - 1]))
            throw Error(what + ": axis " + name + " is not strictly increasing (" + coordinate_text(axis[i - 1]) + " then " +
                        coordinate_text(axis[i]) + " at point " + std::to_string(i) + ")");
    return axis;
}

// Flatten nested values, one array level per axis
void read_values(const json& node, Grid& grid, std::vector<size_t>& index) {
    size_t depth = index.size();
    if (depth == grid.axes.size()) {
        if (!node.is_number()) throw Error(grid.what + ": value at " + index_text(index) + " is a " + node.type_name() + ", not a number");
        double value = node.get<double>();
        if (!std::isfinite(value)) throw Error(grid.what + ": value at " + index_text(index) + " is not finite");
        grid.values.push_back(value);
        return;
    }

    const std::string& name = grid.names[depth];
    size_t expected = grid.axes[depth].size();
    if (!node.is_array())
        throw Error(grid.what + ": values" + index_text(index) + " is a " + node.type_name() + " where an array along axis " + name +
                    " is expected");
    if (node.size() != expected)
        throw Error(grid.what + ": values" + index_text(index) + " has " + std::to_string(node.size()) + " entries along axis " + name +
                    ", which has " + std::to_string(expected) + " points");
    for (size_t i = 0; i < expected; ++i) {
        index.push_back(i);
        read_values(node[i], grid, index);
        index.pop_back();
    }
}

}  // namespace

double Grid::at(const std::vector<double>& point) const {
    size_t count = axes.size();
    if (count == 0 || names.size() != count)
        throw Error(what + ": grid has " + std::to_string(count) + " axes and " + std::to_string(names.size()) + " names");
    if (point.size() != count)
        throw Error(what + ": " + std::to_string(point.size()) + " coordinates given for " + std::to_string(count) + " axes (" + joined(names) + ")");

    // Check the flat size
    std::vector<size_t> stride(count);
    size_t total = 1;
    for (size_t d = count; d-- > 0;) {
        if (axes[d].size() < 2) throw Error(what + ": axis " + names[d] + " has fewer than two points");
        stride[d] = total;
        total *= axes[d].size();
    }
    if (values.size() != total)
        throw Error(what + ": " + std::to_string(values.size()) + " values for a grid of " + std::to_string(total) + " points");

    // Find the enclosing cell
    std::vector<size_t> lower(count);
    std::vector<double> fraction(count);
    for (size_t d = 0; d < count; ++d) {
        const auto& axis = axes[d];
        double x = point[d];
        if (!(x >= axis.front() && x <= axis.back()))
            throw Error(what + ": " + names[d] + " = " + coordinate_text(x) + " is outside the axis range [" + coordinate_text(axis.front()) +
                        ", " + coordinate_text(axis.back()) + "]");
        size_t i = std::upper_bound(axis.begin(), axis.end(), x) - axis.begin() - 1;
        i = std::min(i, axis.size() - 2);
        lower[d] = i;
        fraction[d] = (x - axis[i]) / (axis[i + 1] - axis[i]);
    }

    // Gather the cell corners, first axis in the highest bit
    std::vector<double> corners(size_t(1) << count);
    for (size_t mask = 0; mask < corners.size(); ++mask) {
        size_t offset = 0;
        for (size_t d = 0; d < count; ++d) offset += (lower[d] + ((mask >> (count - 1 - d)) & 1)) * stride[d];
        corners[mask] = values[offset];
    }

    // Weight both ends rather than stepping from the lower one, so that a fraction of exactly 1
    // returns the upper value exactly. The last axis goes first, halving the corners each time.
    for (size_t d = count; d-- > 0;) {
        size_t half = corners.size() / 2;
        for (size_t j = 0; j < half; ++j) corners[j] = (1 - fraction[d]) * corners[2 * j] + fraction[d] * corners[2 * j + 1];
        corners.resize(half);
    }
    return corners[0];
}

Grid grid_from_json(const json& value, const std::string& what) {
    if (!value.is_object()) throw Error(what + ": a table is an object, not a " + std::string(value.type_name()));
    if (!value.contains("axes") || !value.at("axes").is_array() || value.at("axes").empty())
        throw Error(what + ": no list of axes");
    if (!value.contains("values")) throw Error(what + ": no values");

    Grid grid;
    grid.what = what;

    // Read the axes
    for (const auto& name : value.at("axes")) {
        if (!name.is_string()) throw Error(what + ": axis name " + name.dump() + " is not a string");
        std::string text = name.get<std::string>();
        if (std::count(grid.names.begin(), grid.names.end(), text)) throw Error(what + ": axis " + text + " is listed twice");
        grid.axes.push_back(read_axis(value, text, what));
        grid.names.push_back(text);
    }

    // Read the values
    std::vector<size_t> index;
    read_values(value.at("values"), grid, index);
    return grid;
}

Grid device_grid(const fs::path& file, const std::string& corner, const std::string& quantity) {
    json device = read_json(file);
    std::string name = file.string();
    if (!device.is_object() || !device.contains("corners") || !device.at("corners").is_object())
        throw Error(name + ": no corners object");

    // Find the corner and quantity
    const json& corners = device.at("corners");
    if (!corners.contains(corner)) {
        std::vector<std::string> present;
        for (const auto& item : corners.items()) present.push_back(item.key());
        throw Error(name + ": no corner " + corner + " (has " + joined(present) + ")");
    }
    const json& quantities = corners.at(corner);
    if (!quantities.is_object() || !quantities.contains(quantity)) throw Error(name + ": corner " + corner + " has no " + quantity);

    return grid_from_json(quantities.at(quantity), name + " " + corner + " " + quantity);
}

}  // namespace etch
