// Model bins of the kit
#pragma once

#include "util.hpp"

namespace etch {

// One binned model card and the sizes it serves, in micrometres
struct ModelBin {
    std::string card;  // nshort_model.39
    double lmin_um = 0, lmax_um = 0, wmin_um = 0, wmax_um = 0;
};

// How the instance line gives W and L: as numbers (w=1 l=0.15) or as expressions (w={w_x0})
enum class SizeText { numbers, expressions };

// The bin of a device model at this W and L, from the cards a corner's model file includes.
// The model is a subcircuit (sky130_fd_pr__nfet_01v8) or a model name. How the instance gives
// its size changes the card ngspice binds at a shared edge, as bins.cpp sets out.
ModelBin model_bin(const fs::path& model_cards, const std::string& model, double w_um, double l_um,
                   SizeText sizes = SizeText::numbers);

// Width steps that stay inside the bin: can the width go down by delta, up by delta
struct WidthRoom {
    bool down = false;
    bool up = false;
};
WidthRoom width_room(const ModelBin& bin, double w_um, double delta_um);

}  // namespace etch
