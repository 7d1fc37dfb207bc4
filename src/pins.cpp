// Supply and isolation pins
#include "pins.hpp"
#include "liberty_tokens.hpp"

#include <algorithm>
#include <cctype>
#include <functional>
#include <numeric>
#include <optional>
#include <set>
#include <string_view>

namespace etch {

namespace {

using namespace liberty_tokens;

bool is_name(char c) { return std::isalnum(static_cast<unsigned char>(c)) != 0 || c == '_'; }

// Tokens are read one at a time from the cell's start, so the rest of the file is never tokenised
class Reader {
  public:
    Reader(const std::string& text, size_t start, int line, std::string file, std::string cell)
        : text_(text), pos_(start), line_(line), file_(std::move(file)), cell_(std::move(cell)) {}

    [[noreturn]] void fail(int line, const std::string& message) const {
        throw Error(file_ + ":" + std::to_string(line) + ": cell " + cell_ + ": " + message);
    }

    const Token& peek() {
        if (!ahead_) ahead_ = scan();
        return *ahead_;
    }

    Token take() {
        Token token = peek();
        ahead_.reset();
        return token;
    }

  private:
    size_t continuation(size_t pos) const { return continuation_length(text_, pos); }

    Token scan() {
        while (pos_ < text_.size()) {
            char c = text_[pos_];
            if (c == '\n') {
                ++line_;
                ++pos_;
            } else if (is_space(c)) {
                ++pos_;
            } else if (size_t skip = continuation(pos_)) {
                pos_ += skip;
                ++line_;
            } else if (text_.compare(pos_, 2, "/*") == 0) {
                size_t close = text_.find("*/", pos_ + 2);
                if (close == std::string::npos) fail(line_, "comment is not closed");
                line_ += static_cast<int>(std::count(text_.begin() + pos_, text_.begin() + close, '\n'));
                pos_ = close + 2;
            } else {
                break;
            }
        }
        if (pos_ >= text_.size()) return {Token::Kind::end, "", line_};

        // Quoted string
        char c = text_[pos_];
        if (c == '"') {
            Token token{Token::Kind::quoted, "", line_};
            for (++pos_;; ) {
                if (pos_ >= text_.size()) fail(token.line, "string is not closed");
                if (text_[pos_] == '"') break;
                if (size_t skip = continuation(pos_)) {
                    pos_ += skip;
                    ++line_;
                    continue;
                }
                if (text_[pos_] == '\n') ++line_;
                token.value += text_[pos_++];
            }
            ++pos_;
            return token;
        }
        if (is_mark(c)) {
            ++pos_;
            return {Token::Kind::mark, std::string(1, c), line_};
        }

        // Bare word
        Token token{Token::Kind::word, "", line_};
        while (pos_ < text_.size() && !is_space(text_[pos_]) && !is_mark(text_[pos_]) && text_[pos_] != '"' &&
               text_.compare(pos_, 2, "/*") != 0 && !continuation(pos_))
            token.value += text_[pos_++];
        return token;
    }

    const std::string& text_;
    size_t pos_;
    int line_;
    std::string file_, cell_;
    std::optional<Token> ahead_;
};

// One statement up to its value, arguments or opening brace
struct Statement {
    enum class Kind { simple, complex, group } kind = Kind::simple;
    std::string name, value;
    std::vector<std::string> arguments;
    int line = 0;
};

Statement statement(Reader& reader) {
    Token name = reader.take();
    if (name.kind != Token::Kind::word)
        reader.fail(name.line, name.kind == Token::Kind::end ? std::string("the file ends inside the cell")
                                                             : "expected an attribute or group name, found '" + name.value + "'");
    Statement out;
    out.name = name.value;
    out.line = name.line;
    Token next = reader.take();

    // Simple attribute, whose value is kept as text and never read as a number here
    if (is_mark(next, ':')) {
        std::vector<Token> parts;
        for (Token part = reader.take(); !is_mark(part, ';'); part = reader.take()) {
            if (part.kind == Token::Kind::end || is_mark(part, '{') || is_mark(part, '}') || is_mark(part, ':'))
                reader.fail(out.line, "attribute " + out.name + " has no closing ';'");
            parts.push_back(part);
        }
        if (parts.empty()) reader.fail(out.line, "attribute " + out.name + " has no value");
        for (const auto& part : parts) out.value += (out.value.empty() ? "" : " ") + part.value;
        return out;
    }
    if (!is_mark(next, '(')) reader.fail(next.line, "expected ':' or '(' after " + out.name);

    // Arguments of a group or complex attribute
    std::string argument;
    bool any = false;
    for (Token part = reader.take();; part = reader.take()) {
        if (part.kind == Token::Kind::end || is_mark(part, '{') || is_mark(part, '}') || is_mark(part, ';') || is_mark(part, ':'))
            reader.fail(out.line, out.name + " has no closing ')'");
        if (is_mark(part, ')') || is_mark(part, ',')) {
            if (any || is_mark(part, ',') || !out.arguments.empty()) out.arguments.push_back(argument);
            if (is_mark(part, ')')) break;
            argument.clear();
            any = false;
            continue;
        }
        argument += part.value;
        any = true;
    }
    if (is_mark(reader.peek(), '{')) {
        reader.take();
        out.kind = Statement::Kind::group;
    } else {
        out.kind = Statement::Kind::complex;
        if (is_mark(reader.peek(), ';')) reader.take();
    }
    return out;
}

// Groups that only a cell may hold; one found deeper means a brace is missing above it
bool cell_level_group(const std::string& name) { return name == "cell" || name == "pin" || name == "pg_pin"; }

std::string label(const Statement& group) {
    return group.arguments.empty() ? group.name : group.name + " " + trim(group.arguments.front());
}

// Walk a group's braces without reading what it holds
void skip_group(Reader& reader, const Statement& group) {
    while (true) {
        const Token& next = reader.peek();
        if (next.kind == Token::Kind::end) reader.fail(group.line, "group " + group.name + " is not closed");
        if (is_mark(next, '}')) {
            reader.take();
            return;
        }
        Statement inner = statement(reader);
        if (inner.kind != Statement::Kind::group) continue;
        if (cell_level_group(inner.name))
            reader.fail(inner.line, label(inner) + " inside " + label(group) + " (line " + std::to_string(group.line) +
                                        "), so a closing brace is missing above it");
        skip_group(reader, inner);
    }
}

bool boolean(Reader& reader, const Statement& attribute) {
    std::string value = lower(trim(attribute.value));
    if (value == "true") return true;
    if (value == "false") return false;
    reader.fail(attribute.line, attribute.name + " is '" + attribute.value + "', not true or false");
}

std::string group_name(Reader& reader, const Statement& group) {
    if (group.arguments.size() != 1 || trim(group.arguments.front()).empty())
        reader.fail(group.line, group.name + " group needs exactly one name");
    return trim(group.arguments.front());
}

// Fields of a group: each simple attribute of interest, once
class Fields {
  public:
    Fields(Reader& reader, const Statement& group, std::set<std::string> wanted)
        : reader_(reader), group_(group), wanted_(std::move(wanted)) {}

    void read() {
        while (true) {
            const Token& next = reader_.peek();
            if (next.kind == Token::Kind::end) reader_.fail(group_.line, group_.name + " group is not closed");
            if (is_mark(next, '}')) {
                reader_.take();
                return;
            }
            Statement inner = statement(reader_);
            if (inner.kind == Statement::Kind::group) {
                if (cell_level_group(inner.name))
                    reader_.fail(inner.line, label(inner) + " inside " + label(group_) + " (line " + std::to_string(group_.line) +
                                                 "), so a closing brace is missing above it");
                skip_group(reader_, inner);
            } else if (inner.kind == Statement::Kind::simple && wanted_.count(inner.name)) {
                if (!seen_.emplace(inner.name, inner).second)
                    reader_.fail(inner.line, inner.name + " is given twice in " + label(group_) + " (line " + std::to_string(group_.line) + ")");
            }
        }
    }

    const Statement* find(const std::string& name) const {
        auto found = seen_.find(name);
        return found == seen_.end() ? nullptr : &found->second;
    }

    std::string text(const std::string& name) const {
        const Statement* found = find(name);
        return found ? trim(found->value) : std::string();
    }

    bool flag(const std::string& name) const {
        const Statement* found = find(name);
        return found && boolean(reader_, *found);
    }

  private:
    Reader& reader_;
    const Statement& group_;
    std::set<std::string> wanted_;
    std::map<std::string, Statement> seen_;
};

// Offset of the cell's group, which must occur exactly once
size_t find_cell(const std::string& text, const fs::path& liberty, const std::string& cell) {
    std::vector<size_t> starts;
    for (size_t at = text.find(cell); at != std::string::npos; at = text.find(cell, at + 1)) {
        size_t end = at + cell.size();
        bool quoted = at > 0 && text[at - 1] == '"';
        if (quoted ? end >= text.size() || text[end] != '"' : (at > 0 && is_name(text[at - 1])) || (end < text.size() && is_name(text[end])))
            continue;
        size_t before = quoted ? at - 1 : at;
        while (before > 0 && is_space(text[before - 1])) --before;
        if (before == 0 || text[before - 1] != '(') continue;
        --before;
        while (before > 0 && is_space(text[before - 1])) --before;
        if (before < 4 || text.compare(before - 4, 4, "cell") != 0 || (before > 4 && is_name(text[before - 5]))) continue;
        starts.push_back(before - 4);
    }
    auto line_of = [&](size_t offset) { return 1 + static_cast<int>(std::count(text.begin(), text.begin() + offset, '\n')); };
    if (starts.empty()) throw Error(liberty.string() + ": no cell " + cell);
    if (starts.size() > 1)
        throw Error(liberty.string() + ": cell " + cell + " is declared more than once (lines " + std::to_string(line_of(starts[0])) +
                    " and " + std::to_string(line_of(starts[1])) + ")");
    return starts.front();
}

// Liberty function parser over a fixed set of names
class Function {
  public:
    Function(const std::string& text, const std::map<std::string, int>& levels) : text_(text), levels_(levels) {}

    bool value() {
        bool result = any();
        skip_space();
        if (pos_ != text_.size()) fail("unexpected '" + text_.substr(pos_, 1) + "'");
        return result;
    }

  private:
    [[noreturn]] void fail(const std::string& message) const {
        throw Error("function '" + text_ + "': " + message + " at character " + std::to_string(pos_ + 1));
    }

    void skip_space() {
        while (pos_ < text_.size() && is_space(text_[pos_])) ++pos_;
    }

    bool at(char c) {
        skip_space();
        if (pos_ < text_.size() && text_[pos_] == c) {
            ++pos_;
            return true;
        }
        return false;
    }

    // A term can start here, so two terms side by side are an and
    bool term_follows() {
        skip_space();
        return pos_ < text_.size() && (is_name(text_[pos_]) || text_[pos_] == '(' || text_[pos_] == '!');
    }

    bool any() {
        bool result = all();
        while (at('|') || at('+')) result = all() || result;
        return result;
    }

    bool all() {
        bool result = exclusive();
        while (true) {
            if (at('&') || at('*') || term_follows()) result = exclusive() && result;
            else return result;
        }
    }

    bool exclusive() {
        bool result = unary();
        while (at('^')) result = unary() != result;
        return result;
    }

    bool unary() {
        if (at('!')) return !unary();
        bool result = primary();
        while (at('\'')) result = !result;
        return result;
    }

    bool primary() {
        if (at('(')) {
            bool result = any();
            if (!at(')')) fail("')' is missing");
            return result;
        }
        skip_space();
        size_t start = pos_;
        while (pos_ < text_.size() && is_name(text_[pos_])) ++pos_;
        std::string name = text_.substr(start, pos_ - start);
        if (name.empty()) fail(pos_ < text_.size() ? "unexpected '" + text_.substr(pos_, 1) + "'" : std::string("the expression ends early"));
        if (name == "0" || name == "1") return name == "1";
        auto found = levels_.find(name);
        if (found == levels_.end()) fail("names " + name + ", which is not one of its inputs");
        return found->second != 0;
    }

    const std::string& text_;
    const std::map<std::string, int>& levels_;
    size_t pos_ = 0;
};

// Two functions agree on every vector of the names
bool same_function(const std::string& first, const std::string& second, const std::vector<std::string>& names) {
    for (size_t vector = 0; vector < (size_t(1) << names.size()); ++vector) {
        std::map<std::string, int> levels;
        for (size_t i = 0; i < names.size(); ++i) levels[names[i]] = (vector >> i) & 1;
        if (function_value(first, levels) != function_value(second, levels)) return false;
    }
    return true;
}

bool power_role(const std::string& role, const std::string& pg_type) {
    if (role == "power") return pg_type == "primary_power" || pg_type == "backup_power";
    if (role == "ground") return pg_type == "primary_ground";
    return role == pg_type;
}

std::string role_types(const std::string& role) {
    if (role == "power") return "primary_power or backup_power";
    if (role == "ground") return "primary_ground";
    return role;
}

std::string or_none(const std::string& text) { return text.empty() ? std::string("none") : text; }

}  // namespace

CellHeader cell_header_from_text(const std::string& text, const fs::path& liberty, const std::string& cell) {
    size_t start = find_cell(text, liberty, cell);
    int line = 1 + static_cast<int>(std::count(text.begin(), text.begin() + start, '\n'));
    Reader reader(text, start, line, liberty.string(), cell);
    CellHeader header;
    header.file = liberty;
    header.cell = cell;

    Statement group = statement(reader);
    if (group.kind != Statement::Kind::group) reader.fail(group.line, "cell has no '{'");

    // Read the cell's pg_pins, pins and cell attribute; skip every other group whole
    std::optional<int> isolation_line;
    while (true) {
        const Token& next = reader.peek();
        if (next.kind == Token::Kind::end) reader.fail(group.line, "cell group is not closed");
        if (is_mark(next, '}')) {
            reader.take();
            break;
        }
        Statement inner = statement(reader);
        if (inner.kind == Statement::Kind::simple && inner.name == "is_isolation_cell") {
            if (isolation_line) reader.fail(inner.line, "is_isolation_cell is given twice");
            isolation_line = inner.line;
            header.isolation_cell = boolean(reader, inner);
        }
        if (inner.kind != Statement::Kind::group) continue;
        if (inner.name == "cell")
            reader.fail(inner.line, "cell group inside the cell, so a closing brace is missing above it");
        if (inner.name == "bus" || inner.name == "bundle")
            reader.fail(inner.line, inner.name + " groups are not read; only single pins are");
        if (inner.name == "pg_pin") {
            std::string name = group_name(reader, inner);
            Fields fields(reader, inner, {"pg_type"});
            fields.read();
            if (fields.text("pg_type").empty()) reader.fail(inner.line, "pg_pin " + name + " has no pg_type");
            for (const auto& known : header.pg_pins)
                if (known.first == name) reader.fail(inner.line, "pg_pin " + name + " is declared twice");
            header.pg_pins.push_back({name, fields.text("pg_type")});
        } else if (inner.name == "pin") {
            std::string name = group_name(reader, inner);
            Fields fields(reader, inner,
                          {"direction", "related_power_pin", "related_ground_pin", "function", "power_down_function",
                           "isolation_cell_enable_pin", "isolation_cell_data_pin"});
            fields.read();
            HeaderPin pin;
            pin.direction = fields.text("direction");
            pin.related_power = fields.text("related_power_pin");
            pin.related_ground = fields.text("related_ground_pin");
            pin.function = fields.text("function");
            pin.power_down_function = fields.text("power_down_function");
            pin.isolation_enable = fields.flag("isolation_cell_enable_pin");
            pin.isolation_data = fields.flag("isolation_cell_data_pin");
            if (pin.direction.empty()) reader.fail(inner.line, "pin " + name + " has no direction");
            if (!header.pins.emplace(name, pin).second) reader.fail(inner.line, "pin " + name + " is declared twice");
        } else {
            skip_group(reader, inner);
        }
    }

    // A pin just past the cell's end means the cell was closed early
    const Token& after = reader.peek();
    if (after.kind == Token::Kind::word && (after.value == "pin" || after.value == "pg_pin" || after.value == "timing"))
        reader.fail(after.line, after.value + " group after the end of the cell (line " + std::to_string(group.line) +
                                    "), so a '}' too many closed it early");
    return header;
}

CellHeader read_cell_header(const fs::path& liberty, const std::string& cell) {
    return cell_header_from_text(read_text(liberty), liberty, cell);
}

std::map<std::string, Rails> netlist_rails(const Netlist& netlist, const Kit& kit) {
    std::vector<std::string> inputs, outputs;
    classify_ports(netlist, kit, inputs, outputs);
    auto supply = [&](const std::string& net) { return kit.supplies.count(net) > 0; };

    // Join devices into channel-connected stages, stopping at supplies
    std::vector<size_t> parent(netlist.devices.size());
    std::iota(parent.begin(), parent.end(), 0);
    std::function<size_t(size_t)> root = [&](size_t i) { return parent[i] == i ? i : parent[i] = root(parent[i]); };
    std::map<std::string, size_t> first_on;
    for (size_t i = 0; i < netlist.devices.size(); ++i)
        for (const auto& net : {netlist.devices[i].drain, netlist.devices[i].source}) {
            if (supply(net)) continue;
            auto [found, fresh] = first_on.emplace(net, i);
            if (!fresh) parent[root(i)] = root(found->second);
        }

    // Collect the rails at the ends of each stage
    std::map<size_t, std::set<std::string>> power, ground;
    for (size_t i = 0; i < netlist.devices.size(); ++i)
        for (const auto& net : {netlist.devices[i].drain, netlist.devices[i].source}) {
            if (!supply(net)) continue;
            const std::string& role = kit.supplies.at(net);
            if (role == "power") power[root(i)].insert(net);
            if (role == "ground") ground[root(i)].insert(net);
        }

    // Name one power and one ground rail for each pin
    std::map<std::string, Rails> out;
    auto settle = [&](const std::string& pin, const std::set<size_t>& stages) {
        std::set<std::string> powers, grounds;
        for (size_t stage : stages) {
            powers.insert(power[stage].begin(), power[stage].end());
            grounds.insert(ground[stage].begin(), ground[stage].end());
        }
        for (const auto& [rails, kind] : {std::pair{&powers, "power"}, std::pair{&grounds, "ground"}}) {
            if (rails->empty()) throw Error(netlist.cell + ": the devices of pin " + pin + " reach no " + kind + " rail");
            if (rails->size() > 1)
                throw Error(netlist.cell + ": the devices of pin " + pin + " reach " + std::to_string(rails->size()) + " " + kind +
                            " rails (" + listing({rails->begin(), rails->end()}) + "), so it has no single related " + kind + " pin");
        }
        out[pin] = {*powers.begin(), *grounds.begin()};
    };
    for (const auto& input : inputs) {
        std::set<size_t> stages;
        for (size_t i = 0; i < netlist.devices.size(); ++i)
            if (netlist.devices[i].gate == input) stages.insert(root(i));
        settle(input, stages);
    }
    for (const auto& output : outputs) {
        std::set<size_t> stages;
        for (size_t i = 0; i < netlist.devices.size(); ++i)
            if (netlist.devices[i].drain == output || netlist.devices[i].source == output) stages.insert(root(i));
        settle(output, stages);
    }
    return out;
}

bool function_value(const std::string& function, const std::map<std::string, int>& levels) {
    return Function(function, levels).value();
}

Isolation isolation_of(const CellArcs& arcs, const Kit& kit) {
    const auto& inputs = arcs.inputs;
    for (const auto& output : arcs.outputs)
        if (!arcs.function.count(output)) throw Error(arcs.cell + ": the truth table gives no function for " + output);

    // A latch holds its output while its enable sits at the closed level, whatever its data does
    if (arcs.latch) {
        Isolation out;
        const std::string& enable = arcs.latch->pin_enable;
        if (std::find(kit.enables.begin(), kit.enables.end(), enable) == kit.enables.end()) return out;
        out.enable = enable;
        out.level = 1 - arcs.latch->transparent;
        for (const auto& input : inputs)
            if (input != enable) out.data.push_back(input);
        return out;
    }

    // Find each enable level that holds every output constant
    std::vector<std::pair<std::string, int>> clamps;
    for (size_t i = 0; i < inputs.size(); ++i) {
        if (std::find(kit.enables.begin(), kit.enables.end(), inputs[i]) == kit.enables.end()) continue;
        for (int level : {0, 1}) {
            bool constant = true;
            for (const auto& output : arcs.outputs) {
                std::optional<bool> seen;
                for (size_t vector = 0; vector < (size_t(1) << inputs.size()) && constant; ++vector) {
                    if (int((vector >> i) & 1) != level) continue;
                    std::map<std::string, int> levels;
                    for (size_t k = 0; k < inputs.size(); ++k) levels[inputs[k]] = (vector >> k) & 1;
                    bool value = function_value(arcs.function.at(output), levels);
                    if (seen && *seen != value) constant = false;
                    seen = value;
                }
            }
            if (constant) clamps.push_back({inputs[i], level});
        }
    }

    Isolation out;
    if (clamps.empty()) return out;
    for (const auto& clamp : clamps)
        if (clamp.first != clamps.front().first)
            throw Error(arcs.cell + ": both " + clamps.front().first + " and " + clamp.first +
                        " hold every output constant, so the isolation enable is not clear");
    if (clamps.size() > 1)
        throw Error(arcs.cell + ": every output is constant at both levels of " + clamps.front().first + ", so no input is isolated");
    out.enable = clamps.front().first;
    out.level = clamps.front().second;
    for (const auto& input : inputs)
        if (input != out.enable) out.data.push_back(input);
    return out;
}

CellPins cell_pins(const Netlist& netlist, const Kit& kit, const CellArcs& arcs, const CellHeader& header) {
    std::string where = header.file.string() + ": cell " + header.cell;
    if (header.cell != netlist.cell) throw Error(where + " is read for the netlist of " + netlist.cell);
    std::vector<std::string> differences;

    // Check every supply port against the header's pg_pins
    CellPins pins;
    pins.cell = netlist.cell;
    std::map<std::string, std::string> types(header.pg_pins.begin(), header.pg_pins.end());
    std::set<std::string> supplies;
    for (const auto& port : netlist.ports) {
        auto role = kit.supplies.find(port);
        if (role == kit.supplies.end()) continue;
        supplies.insert(port);
        auto type = types.find(port);
        if (type == types.end()) {
            differences.push_back("the header has no pg_pin " + port + ", a supply port of the netlist");
            continue;
        }
        if (!power_role(role->second, type->second))
            differences.push_back("pg_pin " + port + " is " + type->second + " in the header, but " +
                                  (kit.config.empty() ? std::string("the kit configuration") : kit.config.string()) + " gives " + port +
                                  " the role " + role->second + " (" + role_types(role->second) + ")");
        pins.pg_pins.push_back({port, type->second});
    }
    for (const auto& [name, type] : header.pg_pins)
        if (!supplies.count(name)) differences.push_back("the header has pg_pin " + name + ", which is no supply port of the netlist");

    // Check each signal pin's direction and function
    std::vector<std::string> signals = arcs.inputs;
    signals.insert(signals.end(), arcs.outputs.begin(), arcs.outputs.end());
    for (const auto& [name, pin] : header.pins)
        if (std::find(signals.begin(), signals.end(), name) == signals.end())
            differences.push_back("the header has pin " + name + ", which is no signal port of the netlist");
    std::map<std::string, const HeaderPin*> declared;
    for (const auto& name : signals) {
        auto found = header.pins.find(name);
        if (found == header.pins.end()) {
            differences.push_back("the header has no pin " + name);
            continue;
        }
        declared[name] = &found->second;
        bool output = std::find(arcs.outputs.begin(), arcs.outputs.end(), name) != arcs.outputs.end();
        std::string direction = output ? "output" : "input";
        if (found->second.direction != direction)
            differences.push_back("pin " + name + " is " + found->second.direction + " in the header and " + direction + " in the netlist");
        if (!output) continue;
        if (found->second.function.empty()) {
            differences.push_back("output " + name + " has no function in the header");
            continue;
        }
        if (arcs.latch && arcs.latch->output == name) {
            std::string header_function = found->second.function;
            header_function.erase(std::remove(header_function.begin(), header_function.end(), '"'), header_function.end());
            if (trim(header_function) != arcs.latch->variable)
                differences.push_back("pin " + name + " has function " + found->second.function + " in the header and the latch's " +
                                      arcs.latch->variable + " from the truth table");
            continue;
        }
        try {
            if (!same_function(found->second.function, arcs.function.at(name), arcs.inputs))
                differences.push_back("pin " + name + " has function " + found->second.function + " in the header and " +
                                      arcs.function.at(name) + " in the truth table");
        } catch (const Error& failure) {
            differences.push_back("pin " + name + ": " + failure.what());
        }
    }

    // Compare each pin's related rails with the rails that its devices reach
    pins.rails = netlist_rails(netlist, kit);
    for (const auto& [name, pin] : declared) {
        const Rails& rails = pins.rails.at(name);
        if (pin->related_power != rails.power)
            differences.push_back("pin " + name + " has related_power_pin " + or_none(pin->related_power) + " in the header, but its devices reach " +
                                  rails.power);
        if (pin->related_ground != rails.ground)
            differences.push_back("pin " + name + " has related_ground_pin " + or_none(pin->related_ground) +
                                  " in the header, but its devices reach " + rails.ground);
    }

    // Compare the power-down functions, which hold an output off while its power rail is down or its ground is up
    for (const auto& output : arcs.outputs) {
        const Rails& rails = pins.rails.at(output);
        pins.power_down[output] = "(!" + rails.power + "+" + rails.ground + ")";
    }
    for (const auto& [name, pin] : declared) {
        auto derived = pins.power_down.find(name);
        if (derived == pins.power_down.end()) {
            if (!pin->power_down_function.empty())
                differences.push_back("input " + name + " has power_down_function " + pin->power_down_function + " in the header");
            continue;
        }
        bool same = false;
        try {
            same = !pin->power_down_function.empty() &&
                   same_function(pin->power_down_function, derived->second, {pins.rails.at(name).power, pins.rails.at(name).ground});
        } catch (const Error&) {
        }
        if (!same)
            differences.push_back("pin " + name + " has power_down_function " + or_none(pin->power_down_function) + " in the header, not " +
                                  derived->second);
    }

    // Compare the isolation attributes with the truth table's
    pins.isolation = isolation_of(arcs, kit);
    const Isolation& isolation = pins.isolation;
    auto yes = [](bool flag) { return std::string(flag ? "true" : "false"); };
    if (header.isolation_cell != isolation.cell())
        differences.push_back("is_isolation_cell is " + yes(header.isolation_cell) + " in the header and " + yes(isolation.cell()) +
                              " from the truth table" + (isolation.cell() ? " (enable " + isolation.enable + ")" : std::string()));
    for (const auto& [name, pin] : declared) {
        bool enable = name == isolation.enable;
        bool data = std::find(isolation.data.begin(), isolation.data.end(), name) != isolation.data.end();
        if (pin->isolation_enable != enable)
            differences.push_back("pin " + name + " has isolation_cell_enable_pin " + yes(pin->isolation_enable) + " in the header and " +
                                  yes(enable) + " from the truth table");
        if (pin->isolation_data != data)
            differences.push_back("pin " + name + " has isolation_cell_data_pin " + yes(pin->isolation_data) + " in the header and " +
                                  yes(data) + " from the truth table");
    }

    if (!differences.empty()) {
        std::string message = where + " disagrees with the netlist and truth table of " + netlist.cell + ":";
        for (const auto& line : differences) message += "\n  " + line;
        throw Error(message);
    }
    return pins;
}

std::string pg_pin_groups(const CellPins& pins, const std::string& indent) {
    std::string out;
    for (const auto& [port, type] : pins.pg_pins)
        out += indent + "pg_pin (\"" + port + "\") {\n" + indent + "    pg_type : \"" + type + "\";\n" + indent + "    voltage_name : \"" +
               port + "\";\n" + indent + "}\n";
    return out;
}

std::string is_isolation_cell(const CellPins& pins, const std::string& indent) {
    return pins.isolation.cell() ? indent + "is_isolation_cell : true;\n" : std::string();
}

std::string pin_attributes(const CellPins& pins, const std::string& pin, const std::string& indent) {
    auto rails = pins.rails.find(pin);
    if (rails == pins.rails.end()) throw Error(pins.cell + ": no rails for pin " + pin);
    std::string out = indent + "related_power_pin : \"" + rails->second.power + "\";\n" + indent + "related_ground_pin : \"" +
                      rails->second.ground + "\";\n";
    const auto& data = pins.isolation.data;
    if (pin == pins.isolation.enable) out += indent + "isolation_cell_enable_pin : true;\n";
    if (std::find(data.begin(), data.end(), pin) != data.end()) out += indent + "isolation_cell_data_pin : true;\n";
    auto power_down = pins.power_down.find(pin);
    if (power_down != pins.power_down.end()) out += indent + "power_down_function : \"" + power_down->second + "\";\n";
    return out;
}

}  // namespace etch
