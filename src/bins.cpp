// Model bins of the kit
#include "bins.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>
#include <sstream>

namespace etch {

namespace {

// One card or element line with its continuation lines joined
struct Statement {
    std::string text;
    fs::path file;
};

struct Card {
    std::string name;
    fs::path file;
    bool inner = false;  // read inside a .subckt
    double lmin = 0, lmax = 0, wmin = 0, wmax = 0;  // micrometres
};

// ngspice 45 takes a size within 1e-9 m (1e-3 um) of either end of a top-level card as inside it
constexpr double edge_um = 1e-3;

// Allow for decimal rounding only, because ngspice gives cards inside a subcircuit no margin
constexpr double rounding_um = 1e-9;

bool serves(double value, double low, double high) { return value >= low - edge_um && value <= high + edge_um; }

bool serves_exactly(double value, double low, double high) {
    return value >= low - rounding_um && value < high - rounding_um;
}

// Strictly inside, clear of both edges, so that no other card can claim the size
bool clear_inside(double value, double low, double high) { return value > low + edge_um && value < high - edge_um; }

std::string micrometres(double value) { return format_g(value, 6) + " um"; }

// Take the first words of a statement in lower case, which is all that most statements need reading
std::vector<std::string> leading_words(const std::string& text, size_t count) {
    std::istringstream in(text);
    std::vector<std::string> words;
    std::string word;
    while (words.size() < count && in >> word) words.push_back(lower(word));
    return words;
}

// Split a file into statements
std::vector<Statement> file_statements(const fs::path& file) {
    std::vector<Statement> statements;
    std::istringstream in(read_text(file));
    std::string line;
    while (std::getline(in, line)) {
        std::string text = trim(line);
        if (text.empty() || text[0] == '*') continue;
        if (text[0] == '+') {
            if (statements.empty()) throw Error(file.string() + ": continuation line before any card");
            statements.back().text += " " + text.substr(1);
        } else {
            statements.push_back({text, file});
        }
    }
    return statements;
}

// Gather the statements of a file and of every file it includes, in the order ngspice reads them
void read_statements(const fs::path& file, const std::string& model, std::set<fs::path>& seen,
                     std::vector<Statement>& out) {
    // Read a file that is included twice only once, because its cards would otherwise match twice
    if (!seen.insert(fs::weakly_canonical(file)).second) return;

    for (auto& statement : file_statements(file)) {
        auto words = leading_words(statement.text, 2);
        std::string keyword = words[0];
        if (keyword == ".include" || keyword == ".inc") {
            if (words.size() < 2)
                throw Error("model " + model + ": " + file.string() + " has an .include without a file");
            std::string name = split_words(statement.text)[1];
            if (name.size() >= 2 && (name.front() == '"' || name.front() == '\''))
                name = name.substr(1, name.size() - 2);
            fs::path included = fs::path(name).is_absolute() ? fs::path(name) : file.parent_path() / name;
            if (!fs::exists(included))
                throw Error("model " + model + ": " + file.string() + " includes " + included.string() +
                            ", which does not exist");
            read_statements(included, model, seen, out);
        } else if (keyword == ".lib") {
            throw Error("model " + model + ": " + file.string() +
                        " has a .lib section, which this reader does not follow");
        } else {
            out.push_back(std::move(statement));
        }
    }
}

// Name the cards a model uses: those of the subcircuit's transistor, or the model's own
std::string card_base(const std::vector<Statement>& statements, const std::string& model,
                      const fs::path& model_cards) {
    std::string name = lower(model);
    std::set<std::string> inner;
    bool found = false;
    bool inside = false;
    for (const auto& statement : statements) {
        auto words = leading_words(statement.text, 6);
        if (words[0] == ".subckt" && words.size() > 1) {
            inside = words[1] == name;
            found = found || inside;
        } else if (words[0] == ".ends") {
            inside = false;
        } else if (inside && words[0][0] == 'm' && words.size() > 5) {
            inner.insert(words[5]);
        }
    }
    if (!found) return name;

    if (inner.empty())
        throw Error("model " + model + ": its subcircuit in the files of " + model_cards.string() +
                    " holds no transistor");
    if (inner.size() > 1)
        throw Error("model " + model + ": its subcircuit in the files of " + model_cards.string() +
                    " uses more than one model (" + *inner.begin() + ", " + *std::next(inner.begin()) + ")");
    return *inner.begin();
}

// Match the base itself or one of its bins, as nshort_model.12 for nshort_model
bool belongs(const std::string& card, const std::string& base) {
    if (card == base) return true;
    if (card.size() <= base.size() + 1 || card.compare(0, base.size(), base) != 0 || card[base.size()] != '.')
        return false;
    return std::all_of(card.begin() + base.size() + 1, card.end(),
                       [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
}

// Read the four size limits of a card
Card read_card(const Statement& statement, const std::string& model) {
    Card card;
    card.name = split_words(statement.text)[1];
    card.file = statement.file;
    std::string what = "model " + model + ": card " + card.name + " in " + card.file.string();

    // Split at the separators ngspice uses, so that wmin=4.2e-7 and wmin = 4.2e-7 read alike
    std::string text = lower(statement.text);
    std::replace_if(text.begin(), text.end(), [](char c) { return c == '=' || c == '(' || c == ')' || c == ','; }, ' ');
    auto words = split_words(text);
    std::map<std::string, std::string> values;
    for (size_t i = 2; i + 1 < words.size(); ++i)
        if (words[i] == "lmin" || words[i] == "lmax" || words[i] == "wmin" || words[i] == "wmax")
            values[words[i]] = words[i + 1];

    for (const char* key : {"lmin", "lmax", "wmin", "wmax"})
        if (!values.count(key)) throw Error(what + " has no " + key);
    card.lmin = parse_spice_number(values["lmin"], what + " lmin") * 1e6;
    card.lmax = parse_spice_number(values["lmax"], what + " lmax") * 1e6;
    card.wmin = parse_spice_number(values["wmin"], what + " wmin") * 1e6;
    card.wmax = parse_spice_number(values["wmax"], what + " wmax") * 1e6;
    return card;
}

}  // namespace

// Bind as ngspice 45 does. Cards inside the device's subcircuit, reached with W and L given as numbers, serve
// min <= size < max with no margin, so a size on a shared edge takes the card that begins there: pfet_01v8_hvt at
// W = 1 um is phighvt_model.32. Top-level cards, and sizes given as expressions such as {w_x0}, are served up to
// 1e-9 m past either end, which puts that size in phighvt_model.40. Of the cards that serve, the last defined wins.
ModelBin model_bin(const fs::path& model_cards, const std::string& model, double w_um, double l_um, SizeText sizes) {
    if (!fs::exists(model_cards))
        throw Error("model " + model + ": model file " + model_cards.string() + " does not exist");

    // Read the cards once per file and model, because a stage asks for many sizes
    static std::map<std::string, std::pair<std::string, std::vector<Card>>> read_before;
    std::string key = fs::absolute(model_cards).string() + "|" + lower(model);
    auto found = read_before.find(key);
    if (found == read_before.end()) {
        std::set<fs::path> seen;
        std::vector<Statement> statements;
        read_statements(model_cards, model, seen, statements);
        std::string base = card_base(statements, model, model_cards);

        std::vector<Card> read;
        int depth = 0;
        for (const auto& statement : statements) {
            auto words = leading_words(statement.text, 2);
            if (words[0] == ".subckt") {
                ++depth;
            } else if (words[0] == ".ends") {
                depth = std::max(0, depth - 1);
            } else if (words[0] == ".model" && words.size() > 1 && belongs(words[1], base)) {
                read.push_back(read_card(statement, model));
                read.back().inner = depth > 0;
            }
        }
        if (read.empty())
            throw Error("model " + model + ": no subcircuit or model card of that name in " + model_cards.string() +
                        " or the files it includes");
        found = read_before.emplace(key, std::make_pair(base, read)).first;
    }
    const std::string& base = found->second.first;
    const std::vector<Card>& cards = found->second.second;

    // Find the cards that serve the size, each by its own rule
    std::string size = "W = " + micrometres(w_um) + ", L = " + micrometres(l_um);
    std::vector<const Card*> serving;
    for (const auto& card : cards) {
        bool exact = card.inner && sizes == SizeText::numbers;
        bool (*holds)(double, double, double) = exact ? serves_exactly : serves;
        if (holds(l_um, card.lmin, card.lmax) && holds(w_um, card.wmin, card.wmax)) serving.push_back(&card);
    }
    if (serving.empty())
        throw Error("model " + model + ": none of its " + std::to_string(cards.size()) + " cards (" + base +
                    ") serves " + size);

    const Card& card = *serving.back();
    return {card.name, card.lmin, card.lmax, card.wmin, card.wmax};
}

WidthRoom width_room(const ModelBin& bin, double w_um, double delta_um) {
    if (!(delta_um > 0))
        throw Error("width step " + format_g(delta_um) + " um of card " + bin.card + " is not positive");
    WidthRoom room;
    room.down = clear_inside(w_um - delta_um, bin.wmin_um, bin.wmax_um);
    room.up = clear_inside(w_um + delta_um, bin.wmin_um, bin.wmax_um);
    return room;
}

}  // namespace etch
