// Random variables of the kit's mismatch models
#include "mismatch.hpp"
#include "bins.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <regex>
#include <set>
#include <sstream>

namespace etch {

namespace {

struct Line {
    fs::path file;
    int number = 0;
    std::string text;
};

// One card with its continuation lines, and the subcircuit block it sits in (0 at top level)
struct Statement {
    std::vector<Line> lines;
    int block = 0;
};

struct ModelText {
    std::vector<Statement> cards;   // .model
    std::vector<Statement> params;  // .param
};

std::string located(const Line& line) { return line.file.string() + ":" + std::to_string(line.number); }

// Gather the .model and .param statements of a file and the files it includes, in the order ngspice reads them
void read_model_text(const fs::path& file, std::set<fs::path>& seen, std::vector<int>& blocks, int& block_count,
                     ModelText& out) {
    // Read a file included twice only once, as bins.cpp does
    if (!seen.insert(fs::weakly_canonical(file)).second) return;

    std::istringstream in(read_text(file));
    std::string text;
    int number = 0;
    std::vector<Statement>* last = nullptr;
    while (std::getline(in, text)) {
        ++number;
        std::string line = trim(text);
        if (line.empty() || line[0] == '*') continue;
        if (line[0] == '+') {
            if (last) last->back().lines.push_back({file, number, line.substr(1)});
            continue;
        }
        last = nullptr;
        auto words = split_words(line);
        std::string keyword = lower(words[0]);
        if (keyword == ".include" || keyword == ".inc") {
            if (words.size() < 2) throw Error(file.string() + ":" + std::to_string(number) + ": .include without a file");
            std::string name = words[1];
            if (name.size() >= 2 && (name.front() == '"' || name.front() == '\'')) name = name.substr(1, name.size() - 2);
            fs::path included = (fs::path(name).is_absolute() ? fs::path(name) : file.parent_path() / name).lexically_normal();
            if (!fs::exists(included))
                throw Error(file.string() + ":" + std::to_string(number) + ": includes " + included.string() +
                            ", which does not exist");
            read_model_text(included, seen, blocks, block_count, out);
        } else if (keyword == ".lib") {
            throw Error(file.string() + ":" + std::to_string(number) + ": a .lib section, which this reader does not follow");
        } else if (keyword == ".subckt") {
            blocks.push_back(++block_count);
        } else if (keyword == ".ends") {
            if (!blocks.empty()) blocks.pop_back();
        } else if (keyword == ".model" || keyword == ".param") {
            last = keyword == ".model" ? &out.cards : &out.params;
            last->push_back({{{file, number, line}}, blocks.empty() ? 0 : blocks.back()});
        }
    }
}

const ModelText& model_text(const fs::path& model_file) {
    // Read each model file once, because the kit's continuous models are large
    static std::map<std::string, ModelText> read_before;
    std::string key = fs::absolute(model_file).string();
    auto found = read_before.find(key);
    if (found != read_before.end()) return found->second;
    if (!fs::exists(model_file)) throw Error("model file " + model_file.string() + " does not exist");
    ModelText text;
    std::set<fs::path> seen;
    std::vector<int> blocks;
    int block_count = 0;
    read_model_text(model_file, seen, blocks, block_count, text);
    return read_before.emplace(key, std::move(text)).first->second;
}

bool draws(const std::string& text) {
    std::string value = lower(text);
    for (const char* word : {"mc_mm_switch", "gauss(", "unif(", "limit("})
        if (value.find(word) != std::string::npos) return true;
    return false;
}

// Assignments written as NAME = {EXPRESSION}, 'EXPRESSION' or NAME = VALUE
const std::regex& assignment() {
    static const std::regex pattern(R"(([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+))");
    return pattern;
}

// A slope as a plain number from the .param statements of the card's block, else of the top level
double slope_value(const ModelText& text, const std::string& name, int block, const Line& at, const std::string& what) {
    for (int scope : {block, 0}) {
        const Line* found = nullptr;
        std::string value;
        for (const auto& statement : text.params) {
            if (statement.block != scope) continue;
            for (size_t k = 0; k < statement.lines.size(); ++k) {
                std::string line = statement.lines[k].text;
                if (k == 0) line = line.substr(std::min(line.size(), lower(line).find(".param") + 6));
                for (std::sregex_iterator match(line.begin(), line.end(), assignment()), end; match != end; ++match)
                    if (lower((*match)[1].str()) == name) {
                        found = &statement.lines[k];
                        value = (*match)[2].str();
                    }
            }
        }
        if (!found) {
            if (scope == 0) break;
            continue;
        }
        try {
            return parse_spice_number(value, name);
        } catch (const Error&) {
            throw Error(located(*found) + ": slope " + name + " of " + what + " is " + value +
                        ", not a number, so the draw's sigma can't be evaluated");
        }
    }
    throw Error(located(at) + ": " + what + " draws with slope " + name +
                ", which no .param defines in the model file or the files it includes");
}

}  // namespace

CardDraws card_draws(const fs::path& model_file, const std::string& model, double w_um, double l_um) {
    const ModelText& text = model_text(model_file);
    CardDraws out;
    out.model = model;
    out.card = model_bin(model_file, model, w_um, l_um).card;

    // Take the last card of that name, which is the one ngspice binds
    const Statement* card = nullptr;
    for (const auto& statement : text.cards) {
        auto words = split_words(statement.lines.front().text);
        if (words.size() > 1 && lower(words[1]) == lower(out.card)) card = &statement;
    }
    if (!card) throw Error("model " + model + ": no card " + out.card + " in " + model_file.string() + " or the files it includes");
    out.file = card->lines.front().file;
    out.line = card->lines.front().number;

    static const std::string number = R"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)";
    static const std::string draw = R"(\+mc_mm_switch\*agauss\(0,1\.0,1\)\*\()";
    static const std::string root = R"(/sqrt\(l\*w\*mult\)\))";
    static const std::regex plain("^\\{(" + number + ")" + draw + "([a-z_][a-z0-9_]*)" + root + "\\}$");
    static const std::regex scaled("^\\{(" + number + ")" + draw + "(" + number + ")\\*(" + number + ")\\*\\(([a-z_][a-z0-9_]*)" +
                                   root + "\\)\\}$");
    double root_area = std::sqrt(l_um * w_um * 1.0);
    std::string what = "card " + out.card + " of " + model;
    for (const Line& line : card->lines) {
        const std::string& body = line.text;

        // Read each drawn parameter, and blank it out so that only unread draws remain
        std::string rest = body;
        for (std::sregex_iterator match(body.begin(), body.end(), assignment()), end; match != end; ++match) {
            std::string value = (*match)[2].str();
            if (!draws(value)) continue;
            CardVariable variable;
            variable.name = lower((*match)[1].str());
            variable.file = line.file;
            variable.line = line.number;
            std::string compact;
            for (char c : lower(value))
                if (!std::isspace(static_cast<unsigned char>(c))) compact += c;
            std::smatch form;
            double factor = 1;
            if (std::regex_match(compact, form, plain)) {
                variable.slope = form[2].str();
            } else if (std::regex_match(compact, form, scaled)) {
                factor = parse_number(form[2].str(), variable.name) * parse_number(form[3].str(), variable.name);
                variable.slope = form[4].str();
            } else {
                throw Error(located(line) + ": " + what + " draws " + variable.name + " as " + value +
                            ", a form this reader does not take");
            }
            variable.nominal = parse_number(form[1].str(), variable.name);
            variable.sigma = std::abs(factor * slope_value(text, variable.slope, card->block, line, what) / root_area);
            if (!(variable.sigma > 0) || !std::isfinite(variable.sigma))
                throw Error(located(line) + ": " + what + " draws " + variable.name + " with a sigma of " +
                            format_g(variable.sigma) + " at W = " + format_g(w_um) + " um, L = " + format_g(l_um) + " um");
            for (const auto& earlier : out.variables)
                if (earlier.name == variable.name)
                    throw Error(located(line) + ": " + what + " draws " + variable.name + " twice");
            out.variables.push_back(variable);
            size_t at = match->position(0);
            rest.replace(at, match->length(0), std::string(match->length(0), ' '));
        }
        if (draws(rest))
            throw Error(located(line) + ": " + what + " draws in a form this reader does not take: " + trim(rest));
    }
    return out;
}

CardDraws listed_card_draws(const fs::path& model_file, const std::string& model, double w_um, double l_um,
                            const std::vector<std::string>& listed) {
    CardDraws draws = card_draws(model_file, model, w_um, l_um);
    std::string list = listed.empty() ? std::string("lists no parameter") : "lists " + listing(listed);
    for (const auto& variable : draws.variables)
        if (std::find(listed.begin(), listed.end(), variable.name) == listed.end())
            throw Error("model " + model + ": card " + draws.card + " (" + variable.file.string() + ":" +
                        std::to_string(variable.line) + ") draws " + variable.name + ", but the kit configuration's card_mismatch " +
                        list + " for this model");
    std::vector<CardVariable> ordered;
    for (const auto& name : listed) {
        auto found = std::find_if(draws.variables.begin(), draws.variables.end(),
                                  [&](const CardVariable& variable) { return variable.name == name; });
        if (found == draws.variables.end())
            throw Error("model " + model + ": the kit configuration's card_mismatch lists " + name + ", which card " +
                        draws.card + " (" + draws.file.string() + ":" + std::to_string(draws.line) + ") does not draw");
        ordered.push_back(*found);
    }
    draws.variables = ordered;
    return draws;
}

const double variables_tolerance = 0.05;

VariablesCheck check_variables(const std::vector<VariableStep>& steps, double sigma_vth_v, double sigma_idsat_a,
                               const std::string& what) {
    if (steps.empty()) throw Error(what + ": no random variable was stepped, so sigma(Vth) and sigma(Idsat) can't be checked");
    if (!(sigma_vth_v > 0) || !std::isfinite(sigma_vth_v))
        throw Error(what + ": sigma(Vth) of the 2,000-instance run is " + format_g(sigma_vth_v) + ", not a positive number");
    if (!(sigma_idsat_a > 0) || !std::isfinite(sigma_idsat_a))
        throw Error(what + ": sigma(Idsat) of the 2,000-instance run is " + format_g(sigma_idsat_a) + ", not a positive number");
    double vth = 0, idsat = 0;
    for (const auto& step : steps) {
        if (!std::isfinite(step.vth_change_v) || !std::isfinite(step.idsat_change_a))
            throw Error(what + ": the step of " + step.variable.name + " gave a change that is not a number");
        vth += step.vth_change_v * step.vth_change_v;
        idsat += step.idsat_change_a * step.idsat_change_a;
    }
    VariablesCheck check;
    check.sigma_vth_ratio = std::sqrt(vth) / sigma_vth_v;
    check.sigma_idsat_ratio = std::sqrt(idsat) / sigma_idsat_a;

    // Allow for rounding so that a ratio of exactly 1.05 or 0.95 passes
    const double rounding = 1e-12;
    bool vth_inside = std::abs(check.sigma_vth_ratio - 1) <= variables_tolerance + rounding;
    bool idsat_inside = std::abs(check.sigma_idsat_ratio - 1) <= variables_tolerance + rounding;
    check.passes = vth_inside && idsat_inside;
    if (!check.passes)
        check.message = what + ": the random variables' steps give " + format_g(check.sigma_vth_ratio, 4) +
                        " of sigma(Vth) and " + format_g(check.sigma_idsat_ratio, 4) +
                        " of sigma(Idsat) of the 2,000-instance run, and both must lie within 5% of 1";
    return check;
}

std::vector<RandomVariable> random_variables(const Context& context, const DeviceSize& size, const std::string& corner) {
    fs::path path = context.build / "devices" / (size.id() + ".json");
    if (!fs::exists(path)) throw Error(path.string() + " does not exist, so " + size.id() + " has no random variables; run the devices stage");
    json value = read_json(path);
    std::vector<RandomVariable> out;
    try {
        const json& data = value.at("corners").at(corner);
        if (!data.contains("random_variables"))
            throw Error(path.string() + " has no random_variables at " + corner + "; run the devices stage at that sigma corner");
        const json& check = data.at("variables_check");
        if (!check.at("passes").get<bool>())
            throw Error(path.string() + ": the random variables at " + corner + " failed their check (sigma(Vth) ratio " +
                        format_g(check.at("sigma_vth_ratio").get<double>(), 4) + ", sigma(Idsat) ratio " +
                        format_g(check.at("sigma_idsat_ratio").get<double>(), 4) + ")");
        for (const auto& item : data.at("random_variables")) {
            RandomVariable variable;
            variable.name = item.at("name").get<std::string>();
            variable.model = item.at("model").get<bool>();
            variable.step = item.at("step").get<double>();
            if (variable.name.empty() || !std::isfinite(variable.step) || variable.step == 0)
                throw Error(path.string() + ": random variable " + variable.name + " at " + corner + " has no usable step");
            out.push_back(variable);
        }
    } catch (const json::exception& failure) {
        throw Error(path.string() + " is garbled or has no random variables at " + corner + ": " + failure.what());
    }
    if (out.empty()) throw Error(path.string() + " lists no random variables at " + corner);
    return out;
}

std::string variable_target(const Context& context, const Device& device, const std::string& prefix, const RandomVariable& variable) {
    if (!variable.model) return device.inner(prefix);

    // Every sigma corner must bind the same card, because the target names no corner
    std::string card;
    for (const auto& corner : context.scope.sigma_corners) {
        std::string found = lower(model_bin(context.models_path(corner, true), device.model, device.w_um, device.l_um).card);
        if (!card.empty() && found != card)
            throw Error(device.name + " (" + device.model + "): the sigma corners bind different cards, " + card + " and " + found);
        card = found;
    }
    if (card.empty()) throw Error(device.name + ": the scope has no sigma corner whose model file names its card");
    return lower(prefix) + "." + lower(device.name) + ":" + card;
}

}  // namespace etch
