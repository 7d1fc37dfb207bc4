// Liberty reader for written libraries
#include "libread.hpp"
#include "liberty_tokens.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>
#include <string_view>

namespace etch::liberty_read {

namespace {

[[noreturn]] void fail(const std::string& path, int line, const std::string& message) {
    throw Error(path + ":" + std::to_string(line) + ": " + message);
}

using namespace liberty_tokens;

std::vector<Token> tokenize(const std::string& text, const std::string& path) {
    std::vector<Token> tokens;
    int line = 1;
    size_t pos = 0;
    while (pos < text.size()) {
        char c = text[pos];
        if (c == '\n') {
            ++line;
            ++pos;
            continue;
        }
        if (is_space(c)) {
            ++pos;
            continue;
        }
        if (size_t skip = continuation_length(text, pos)) {
            pos += skip;
            ++line;
            continue;
        }

        // Comment
        if (text.compare(pos, 2, "/*") == 0) {
            size_t close = text.find("*/", pos + 2);
            if (close == std::string::npos) fail(path, line, "comment is not closed");
            line += static_cast<int>(std::count(text.begin() + pos, text.begin() + close, '\n'));
            pos = close + 2;
            continue;
        }

        // Quoted string
        if (c == '"') {
            Token token{Token::Kind::quoted, "", line};
            ++pos;
            while (true) {
                if (pos >= text.size()) fail(path, token.line, "string is not closed");
                if (text[pos] == '"') break;
                if (size_t skip = continuation_length(text, pos)) {
                    pos += skip;
                    ++line;
                    continue;
                }
                if (text[pos] == '\n') ++line;
                token.value += text[pos++];
            }
            ++pos;
            tokens.push_back(token);
            continue;
        }

        if (is_mark(c)) {
            tokens.push_back({Token::Kind::mark, std::string(1, c), line});
            ++pos;
            continue;
        }

        // Bare word
        Token token{Token::Kind::word, "", line};
        while (pos < text.size() && !is_space(text[pos]) && !is_mark(text[pos]) && text[pos] != '"' &&
               text.compare(pos, 2, "/*") != 0 && !continuation_length(text, pos))
            token.value += text[pos++];
        tokens.push_back(token);
    }
    tokens.push_back({Token::Kind::end, "", line});
    return tokens;
}

// Statement tree
struct Argument {
    std::string text;
    int line = 0;
};

struct Node {
    enum class Kind { simple, complex, group } kind = Kind::simple;
    std::string name;
    int line = 0;
    std::string value;
    std::vector<Argument> arguments;
    std::vector<Node> children;
};

class Parser {
public:
    Parser(std::vector<Token> tokens, const std::string& path) : tokens_(std::move(tokens)), path_(path) {}

    // Statements up to the closing brace of an open group, or to the end at the top
    std::vector<Node> statements(const std::string& group, int group_line) {
        std::vector<Node> out;
        while (true) {
            const Token& token = peek();
            if (token.kind == Token::Kind::end) {
                if (!group.empty()) fail(path_, group_line, "group " + group + " is not closed by the end of the file");
                return out;
            }
            if (is_mark(token, '}')) {
                if (group.empty()) fail(path_, token.line, "'}' with no open group");
                take();
                return out;
            }
            out.push_back(statement());
        }
    }

private:
    const Token& peek() const { return tokens_[at_]; }

    Token take() { return at_ + 1 < tokens_.size() ? tokens_[at_++] : tokens_[at_]; }

    Node statement() {
        Token name = take();
        if (name.kind != Token::Kind::word)
            fail(path_, name.line, "expected an attribute or group name, found '" + name.value + "'");
        Node node;
        node.name = name.value;
        node.line = name.line;

        Token next = take();
        if (is_mark(next, ':')) {
            node.kind = Node::Kind::simple;
            read_value(node);
            return node;
        }
        if (!is_mark(next, '(')) fail(path_, next.line, "expected ':' or '(' after " + node.name);
        read_arguments(node);

        if (is_mark(peek(), '{')) {
            take();
            node.kind = Node::Kind::group;
            node.children = statements(node.name, node.line);
        } else {
            node.kind = Node::Kind::complex;
            if (is_mark(peek(), ';')) take();
        }
        return node;
    }

    // Simple attribute value up to its semicolon
    void read_value(Node& node) {
        while (true) {
            Token part = take();
            if (is_mark(part, ';')) break;
            if (part.kind == Token::Kind::end || is_mark(part, '{') || is_mark(part, '}'))
                fail(path_, node.line, "attribute " + node.name + " has no closing ';'");
            if (!node.value.empty()) node.value += " ";
            node.value += part.value;
        }
        if (trim(node.value).empty()) fail(path_, node.line, "attribute " + node.name + " has no value");
    }

    // Comma-separated arguments up to the closing parenthesis
    void read_arguments(Node& node) {
        Argument current;
        bool pending = false;
        while (true) {
            Token part = take();
            if (is_mark(part, ')') || is_mark(part, ',')) {
                if (current.line == 0) current.line = part.line;
                if (pending || is_mark(part, ',')) node.arguments.push_back(current);
                if (is_mark(part, ')')) return;
                current = Argument();
                pending = true;
                continue;
            }
            if (part.kind == Token::Kind::end || is_mark(part, '{') || is_mark(part, '}') || is_mark(part, ';'))
                fail(path_, node.line, "'(' after " + node.name + " is not closed");
            if (current.line == 0) current.line = part.line;
            else current.text += " ";
            current.text += part.value;
            pending = true;
        }
    }

    std::vector<Token> tokens_;
    const std::string& path_;
    size_t at_ = 0;
};

// Library contents
enum class Axis { slew, load, related, constrained };

std::string axis_name(Axis axis) {
    switch (axis) {
    case Axis::slew: return "slew";
    case Axis::load: return "load";
    case Axis::related: return "related pin transition";
    default: return "constrained pin transition";
    }
}

struct Dimension {
    Axis axis = Axis::slew;
    std::vector<double> points;
};

const std::set<std::string> table_groups = {
    "cell_rise",           "cell_fall",           "rise_transition",           "fall_transition",
    "ocv_sigma_cell_rise", "ocv_sigma_cell_fall", "ocv_sigma_rise_transition", "ocv_sigma_fall_transition",
    "rise_constraint",     "fall_constraint",     "ocv_sigma_rise_constraint", "ocv_sigma_fall_constraint"};

class Reader {
public:
    explicit Reader(const std::string& path) : path_(path) {}

    Library read(const std::vector<Node>& top) {
        const Node* root = nullptr;
        for (const auto& node : top) {
            if (node.kind != Node::Kind::group || node.name != "library") continue;
            if (root) fail(path_, node.line, "second library group");
            root = &node;
        }
        if (!root) throw Error(path_ + ": no library group");

        library_.name = root->arguments.empty() ? "" : root->arguments[0].text;
        read_units(*root);
        for (const auto& node : root->children) {
            if (node.kind != Node::Kind::group) continue;
            if (node.name == "lu_table_template" || node.name == "ocv_table_template") add_template(node);
        }
        for (const auto& node : root->children) {
            if (node.kind != Node::Kind::group || node.name != "cell") continue;
            Cell cell = read_cell(node);
            if (library_.cells.count(cell.name)) fail(path_, node.line, "second cell " + cell.name);
            library_.cells[cell.name] = std::move(cell);
        }
        return library_;
    }

private:
    double number(const std::string& text, int line, const std::string& what) const {
        try {
            return parse_number(text, what);
        } catch (const Error& error) {
            fail(path_, line, error.what());
        }
    }

    // Comma-separated numbers over all arguments
    std::vector<double> numbers(const std::vector<Argument>& arguments, const std::string& what) const {
        std::vector<double> out;
        for (const auto& argument : arguments) {
            size_t begin = 0;
            while (true) {
                size_t comma = argument.text.find(',', begin);
                out.push_back(number(argument.text.substr(begin, comma - begin), argument.line, what));
                if (comma == std::string::npos) break;
                begin = comma + 1;
            }
        }
        return out;
    }

    // The one child of that name and kind, or null
    const Node* child(const Node& node, const std::string& name, Node::Kind kind) const {
        const Node* found = nullptr;
        for (const auto& entry : node.children) {
            if (entry.name != name || entry.kind != kind) continue;
            if (found) fail(path_, entry.line, node.name + " holds a second " + name);
            found = &entry;
        }
        return found;
    }

    void read_units(const Node& root) {
        const Node* time = child(root, "time_unit", Node::Kind::simple);
        const Node* cap = child(root, "capacitive_load_unit", Node::Kind::complex);
        if (!time) fail(path_, root.line, "library has no time_unit");
        if (!cap) fail(path_, root.line, "library has no capacitive_load_unit");

        // Time unit as count and suffix, as in 1ns or 10ps
        static const std::map<std::string, double> time_scale = {{"s", 1},     {"ms", 1e-3},  {"us", 1e-6},
                                                                 {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}};
        std::string text = lower(trim(time->value));
        size_t suffix = text.find_first_not_of("0123456789.+-e ");
        if (suffix == std::string::npos || !time_scale.count(text.substr(suffix)))
            fail(path_, time->line, "time_unit '" + time->value + "' is not understood");
        double count = number(text.substr(0, suffix), time->line, "time_unit");
        if (count <= 0) fail(path_, time->line, "time_unit '" + time->value + "' is not positive");
        library_.time_unit_s = count * time_scale.at(text.substr(suffix));

        // Capacitive load unit as (count, ff) or (count, pf)
        static const std::map<std::string, double> cap_scale = {{"ff", 1e-15}, {"pf", 1e-12}};
        if (cap->arguments.size() != 2)
            fail(path_, cap->line, "capacitive_load_unit takes a count and a unit");
        std::string unit = lower(trim(cap->arguments[1].text));
        if (!cap_scale.count(unit)) fail(path_, cap->line, "capacitive_load_unit '" + unit + "' is not ff or pf");
        double size = number(cap->arguments[0].text, cap->line, "capacitive_load_unit");
        if (size <= 0) fail(path_, cap->line, "capacitive_load_unit is not positive");
        library_.cap_unit_f = size * cap_scale.at(unit);
    }

    void add_template(const Node& node) {
        if (node.arguments.empty()) fail(path_, node.line, node.name + " has no name");
        const std::string& name = node.arguments[0].text;
        if (templates_.count(name)) fail(path_, node.line, "template " + name + " is defined twice");
        templates_[name] = &node;
    }

    Axis axis_of(const Node& variable, const std::string& template_name) const {
        std::string value = trim(variable.value);
        if (value == "input_net_transition" || value == "input_transition_time") return Axis::slew;
        if (value == "total_output_net_capacitance") return Axis::load;
        if (value == "related_pin_transition") return Axis::related;
        if (value == "constrained_pin_transition") return Axis::constrained;
        fail(path_, variable.line,
             "template " + template_name + ": " + variable.name + " '" + value + "' is neither a slew, a load nor a pin transition");
    }

    Cell read_cell(const Node& node) {
        if (node.arguments.empty()) fail(path_, node.line, "cell has no name");
        Cell cell;
        cell.name = node.arguments[0].text;
        if (const Node* area = child(node, "area", Node::Kind::simple))
            cell.area = number(area->value, area->line, "cell " + cell.name + " area");

        // A pin group may name several pins
        for (const auto& entry : node.children) {
            if (entry.kind != Node::Kind::group || entry.name != "pin") continue;
            if (entry.arguments.empty()) fail(path_, entry.line, "pin has no name");
            Pin pin = read_pin(entry);
            for (const auto& argument : entry.arguments) {
                pin.name = argument.text;
                if (cell.pins.count(pin.name)) fail(path_, entry.line, "cell " + cell.name + ": second pin " + pin.name);
                cell.pins[pin.name] = pin;
            }
        }
        return cell;
    }

    Pin read_pin(const Node& node) {
        Pin pin;
        for (const auto& entry : node.children) {
            if (entry.kind == Node::Kind::simple) {
                if (entry.name == "direction") pin.direction = entry.value;
                if (entry.name == "function") pin.function = entry.value;
                if (entry.name == "capacitance" || entry.name == "rise_capacitance" || entry.name == "fall_capacitance")
                    pin.capacitance_f[entry.name] = number(entry.value, entry.line, entry.name) * library_.cap_unit_f;
            }
            if (entry.kind == Node::Kind::group && entry.name == "timing") pin.timings.push_back(read_timing(entry));
        }
        return pin;
    }

    Timing read_timing(const Node& node) {
        Timing timing;
        for (const auto& entry : node.children) {
            if (entry.kind == Node::Kind::simple) {
                if (entry.name == "related_pin") timing.related_pin = entry.value;
                if (entry.name == "timing_sense") timing.timing_sense = entry.value;
                if (entry.name == "timing_type") timing.timing_type = entry.value;
                if (entry.name == "when") timing.when = entry.value;
            }
            if (entry.kind != Node::Kind::group || !table_groups.count(entry.name)) continue;

            // Early and late sigma tables share a group name
            Table table = read_table(entry);
            std::string key = entry.name;
            auto sigma = table.attributes.find("sigma_type");
            if (sigma != table.attributes.end() && sigma->second != "early_and_late") {
                if (sigma->second != "early" && sigma->second != "late")
                    fail(path_, entry.line, "sigma_type '" + sigma->second + "' is not early, late or early_and_late");
                key += ":" + sigma->second;
            }
            if (timing.tables.count(key)) fail(path_, entry.line, "timing group holds a second " + key);
            timing.tables[key] = std::move(table);
        }
        return timing;
    }

    Table read_table(const Node& node) {
        Table table;
        table.group = node.name;
        for (const auto& entry : node.children) {
            if (entry.kind != Node::Kind::simple) continue;
            if (table.attributes.count(entry.name)) fail(path_, entry.line, node.name + " holds a second " + entry.name);
            table.attributes[entry.name] = entry.value;
        }

        // Template, where scalar is built in
        if (node.arguments.empty()) fail(path_, node.line, node.name + " names no template");
        const std::string& name = node.arguments[0].text;
        const Node* pattern = nullptr;
        if (name != "scalar") {
            auto found = templates_.find(name);
            if (found == templates_.end()) fail(path_, node.line, node.name + ": template " + name + " is not defined");
            pattern = found->second;
            if (const Node* extra = child(*pattern, "variable_3", Node::Kind::simple))
                fail(path_, extra->line, "template " + name + " has a variable_3; only slew and load axes are read");
        }

        // Axes in index order; the table's own index overrides the template's
        std::vector<Dimension> dimensions;
        for (int position = 1; position <= 2; ++position) {
            std::string k = std::to_string(position);
            const Node* variable = pattern ? child(*pattern, "variable_" + k, Node::Kind::simple) : nullptr;
            if (!variable) continue;
            Dimension dimension;
            dimension.axis = axis_of(*variable, name);
            if (!dimensions.empty() && dimensions[0].axis == dimension.axis)
                fail(path_, variable->line, "template " + name + " has two " + axis_name(dimension.axis) + " axes");
            const Node* index = child(node, "index_" + k, Node::Kind::complex);
            if (!index) index = child(*pattern, "index_" + k, Node::Kind::complex);
            if (!index) fail(path_, node.line, node.name + ": neither the table nor template " + name + " gives index_" + k);
            dimension.points = numbers(index->arguments, node.name + " index_" + k);
            if (dimension.points.empty()) fail(path_, index->line, node.name + " index_" + k + " is empty");
            for (size_t i = 1; i < dimension.points.size(); ++i)
                if (dimension.points[i] <= dimension.points[i - 1])
                    fail(path_, index->line, node.name + " index_" + k + " is not increasing");
            dimensions.push_back(dimension);
        }

        // Values in file order, one row per index_1 point
        const Node* values = child(node, "values", Node::Kind::complex);
        if (!values) fail(path_, node.line, node.name + " has no values");
        std::string what = node.name + " values";
        std::vector<std::vector<double>> grid;
        if (dimensions.size() == 2) {
            size_t rows = dimensions[0].points.size(), columns = dimensions[1].points.size();
            if (values->arguments.size() != rows)
                fail(path_, values->line,
                     what + " has " + std::to_string(values->arguments.size()) + " rows; index_1 (" +
                         axis_name(dimensions[0].axis) + ") has " + std::to_string(rows) + " points");
            for (size_t i = 0; i < rows; ++i) {
                const Argument& row = values->arguments[i];
                grid.push_back(numbers({row}, what));
                if (grid.back().size() != columns)
                    fail(path_, row.line,
                         what + " row " + std::to_string(i + 1) + " has " + std::to_string(grid.back().size()) +
                             " entries; index_2 (" + axis_name(dimensions[1].axis) + ") has " +
                             std::to_string(columns) + " points");
            }
        } else {
            std::vector<double> flat = numbers(values->arguments, what);
            size_t count = dimensions.empty() ? 1 : dimensions[0].points.size();
            if (flat.size() != count)
                fail(path_, values->line,
                     what + " has " + std::to_string(flat.size()) + " entries; " + std::to_string(count) + " expected");
            for (double value : flat) grid.push_back({value});
        }

        // Convert a constraint table to SI and to [related][constrained]
        bool constraint = false, timing = false;
        for (const auto& dimension : dimensions)
            (dimension.axis == Axis::related || dimension.axis == Axis::constrained ? constraint : timing) = true;
        if (constraint && timing) fail(path_, node.line, node.name + ": template " + name + " mixes pin transitions with slew or load");
        if (constraint) {
            for (const auto& dimension : dimensions) {
                auto& axis = dimension.axis == Axis::related ? table.related_s : table.constrained_s;
                for (double point : dimension.points) axis.push_back(point * library_.time_unit_s);
            }
            bool related_first = dimensions[0].axis == Axis::related;
            table.values_s.assign(std::max<size_t>(1, table.related_s.size()),
                                  std::vector<double>(std::max<size_t>(1, table.constrained_s.size())));
            for (size_t i = 0; i < grid.size(); ++i)
                for (size_t j = 0; j < grid[i].size(); ++j) {
                    double value = grid[i][j] * library_.time_unit_s;
                    if (related_first) table.values_s[i][j] = value;
                    else table.values_s[j][i] = value;
                }
            return table;
        }

        // Convert to SI and to [slew][load]
        for (const auto& dimension : dimensions) {
            auto& axis = dimension.axis == Axis::slew ? table.slew_s : table.load_f;
            double scale = dimension.axis == Axis::slew ? library_.time_unit_s : library_.cap_unit_f;
            for (double point : dimension.points) axis.push_back(point * scale);
        }
        bool slew_first = dimensions.empty() || dimensions[0].axis == Axis::slew;
        table.values_s.assign(std::max<size_t>(1, table.slew_s.size()),
                              std::vector<double>(std::max<size_t>(1, table.load_f.size())));
        for (size_t i = 0; i < grid.size(); ++i)
            for (size_t j = 0; j < grid[i].size(); ++j) {
                double value = grid[i][j] * library_.time_unit_s;
                if (slew_first) table.values_s[i][j] = value;
                else table.values_s[j][i] = value;
            }
        return table;
    }

    const std::string& path_;
    Library library_;
    std::map<std::string, const Node*> templates_;
};

size_t grid_index(const Table& table, const std::vector<double>& axis, double value, const std::string& name,
                  const std::string& unit) {
    if (axis.empty()) throw Error(table.group + " has no " + name + " axis");
    for (size_t i = 0; i < axis.size(); ++i)
        if (std::fabs(axis[i] - value) <= 1e-6 * std::max(std::fabs(axis[i]), std::fabs(value))) return i;
    std::string points;
    for (double point : axis) points += " " + format_g(point, 6);
    throw Error(table.group + ": " + name + " " + format_g(value, 6) + " " + unit + " is not on the grid (" + name +
                " axis:" + points + ")");
}

}  // namespace

Library read(const std::string& path) {
    std::string text = read_text(path);
    Parser parser(tokenize(text, path), path);
    std::vector<Node> top = parser.statements("", 0);
    return Reader(path).read(top);
}

double at_constraint(const Table& table, double related_s, double constrained_s) {
    size_t i = grid_index(table, table.related_s, related_s, "related pin transition", "s");
    size_t j = table.constrained_s.empty() ? 0 : grid_index(table, table.constrained_s, constrained_s, "constrained pin transition", "s");
    return table.values_s.at(i).at(j);
}

double at_point(const Table& table, double slew_s, double load_f) {
    size_t i = grid_index(table, table.slew_s, slew_s, "slew", "s");
    size_t j = grid_index(table, table.load_f, load_f, "load", "F");
    return table.values_s.at(i).at(j);
}

}  // namespace etch::liberty_read
