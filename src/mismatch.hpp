// Random variables of the kit's mismatch models
#pragma once

#include "scope.hpp"

namespace etch {

// One parameter that a model card draws for each instance, as
// NAME = {NOMINAL+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(SLOPE/sqrt(l*w*mult))} or
// NAME = {NOMINAL+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(A*B*(SLOPE/sqrt(l*w*mult)))}
struct CardVariable {
    std::string name;  // vth0, in lower case
    double nominal = 0;
    double sigma = 0;  // in the parameter's unit, at the device's W and L (um) and mult = 1
    std::string slope;
    fs::path file;
    int line = 0;
};

// The card that serves a size and the parameters it draws
struct CardDraws {
    std::string model;
    std::string card;  // sky130_fd_pr__special_nfet_01v8__model.1
    fs::path file;
    int line = 0;
    std::vector<CardVariable> variables;
};

// Drawn parameters of the card that model_bin picks in a model file and the files it includes. A draw in any
// other form, or a slope that no .param defines as a number, is an error naming the file and line.
CardDraws card_draws(const fs::path& model_file, const std::string& model, double w_um, double l_um);

// The same, matched against the parameters the kit configuration lists for the model (none for a delvto model).
// A parameter drawn and not listed, or listed and not drawn, is an error naming the model. The variables come
// back in the listed order.
CardDraws listed_card_draws(const fs::path& model_file, const std::string& model, double w_um, double l_um,
                            const std::vector<std::string>& listed);

struct RandomVariable {
    std::string name;
    bool model = false;  // a parameter of the instance's own model card, else delvto of the inner BSIM4 instance
    double step = 0;     // one sigma, in the parameter's unit
};

// One random variable stepped alone by plus and minus one sigma: the symmetric changes (x(+1) - x(-1)) / 2 of the
// constant-current Vth (a magnitude for PMOS) and of Idsat
struct VariableStep {
    RandomVariable variable;
    double vth_change_v = 0;
    double idsat_change_a = 0;
};

// Root sum of squares of the steps' changes over sigma(Vth) and sigma(Idsat) of the 2,000-instance run
struct VariablesCheck {
    double sigma_vth_ratio = 0;
    double sigma_idsat_ratio = 0;
    bool passes = false;
    std::string message;  // why it fails, naming `what` and both ratios; empty when it passes
};
extern const double variables_tolerance;
// Passes when both ratios lie within variables_tolerance of one. An empty step list, a change that is not finite or
// a sigma that is not finite and positive is an error naming `what`.
VariablesCheck check_variables(const std::vector<VariableStep>& steps, double sigma_vth_v, double sigma_idsat_a,
                               const std::string& what);

// Random variables of a device size at a corner from build/devices/SIZE.json; throws naming the file when missing
std::vector<RandomVariable> random_variables(const Context& context, const DeviceSize& size, const std::string& corner);
// Perturbation targets of one device inside a cell instance: the inner BSIM4 instance for delvto
// (Device::inner(prefix) as today) or the instance's own model card, xdut.x3:sky130_fd_pr__special_nfet_01v8__model.1
std::string variable_target(const Context& context, const Device& device, const std::string& prefix, const RandomVariable& variable);

}  // namespace etch
