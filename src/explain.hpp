// Mean, sigma and device shares of an arc at any point of its grid
#pragma once

#include "util.hpp"

namespace etch {

struct ExplainRequest {
    std::string pin, output, edge;  // A, X, rise (output edge)
    double slew = 0, load = 0;      // library units
    double time_scale = 1;          // library time units per ns
    double cap_scale = 1;           // library capacitance units per pF
    std::string time_unit = "ns", cap_unit = "pF";
};

struct ExplainedDevice {
    std::string name, model, gate, role;
    double w_um = 0, l_um = 0;
    size_t fingers = 0;
    double share = 0;  // of the variance at the point
    // Random variables that the kit's model draws for the device (delvto, or the parameters of its model card), and
    // for a card device each parameter's part of the share, split by each parameter's own variance
    std::vector<std::string> variables{"delvto"};
    std::vector<double> variable_shares;
};

struct Explanation {
    std::string cell, corner, profile;
    ExplainRequest request;
    bool on_grid = false;
    double delay = 0, transition = 0, delay_sigma = 0, transition_sigma = 0;  // library time units
    std::vector<ExplainedDevice> delay_devices, transition_devices;             // greatest share first
    // A latch's enable arc: its timing type and the side state, with its stored level, that serves the edge
    std::string timing_type = "combinational", state;
};

// Interpolates nldm.json and sigma.json of one cell and corner at the request's point. Mean and sigma are bilinear in
// the grid cell around the point, as a timer reads the written tables; each device's share is its bilinear variance
// over the sum of all devices' bilinear variances. A point outside the grid is an error naming the axis. With the
// cell's arcs.json, an edge-triggered arc names the side state that serves the edge; with sensitivity.json, the share
// of a device whose model card draws several parameters is split among them.
Explanation explain(const json& nldm, const json& sigma, const ExplainRequest& request, const json* arcs = nullptr,
                    const json* sensitivity = nullptr);

// The same from nldm.json, sigma.json and sensitivity.json in one cell and corner folder (build/cells/CELL/CORNER)
// and arcs.json in the cell's folder above it; a missing or garbled file is an error naming it
Explanation explain_folder(const fs::path& folder, const ExplainRequest& request);

std::string explanation_text(const Explanation& explanation);

}  // namespace etch
