// Shared helpers
#include "util.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <regex>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>

#include <openssl/evp.h>

namespace etch {

std::string read_text(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("cannot read " + path.string());
    std::ostringstream out;
    out << in.rdbuf();
    return out.str();
}

void write_atomic(const fs::path& path, const std::string& text) {
    if (path.has_parent_path()) fs::create_directories(path.parent_path());
    fs::path temp = path;
    temp += ".tmp." + std::to_string(getpid());
    {
        std::ofstream out(temp, std::ios::binary);
        if (!out) throw Error("cannot write " + temp.string());
        out << text;
        out.flush();
        if (!out) throw Error("write failed for " + temp.string());
    }
    fs::rename(temp, path);
}

json read_json(const fs::path& path) {
    std::string text = read_text(path);
    try {
        return json::parse(text);
    } catch (const json::exception& failure) {
        throw Error(path.string() + ": not valid JSON (" + failure.what() + ")");
    }
}

void write_json(const fs::path& path, const json& value) { write_atomic(path, value.dump(1) + "\n"); }

std::string sha256_hex(const std::string& bytes) {
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    EVP_Digest(bytes.data(), bytes.size(), digest, &length, EVP_sha256(), nullptr);
    static const char* hex = "0123456789abcdef";
    std::string out;
    for (unsigned int i = 0; i < length; ++i) {
        out += hex[digest[i] >> 4];
        out += hex[digest[i] & 15];
    }
    return out;
}

std::string listing(const std::vector<std::string>& names) {
    std::string out;
    for (size_t i = 0; i < names.size(); ++i) out += (i == 0 ? "" : i + 1 == names.size() ? " and " : ", ") + names[i];
    return out.empty() ? "none" : out;
}

std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trim(const std::string& text) {
    size_t begin = text.find_first_not_of(" \t\r\n");
    if (begin == std::string::npos) return "";
    size_t end = text.find_last_not_of(" \t\r\n");
    return text.substr(begin, end - begin + 1);
}

std::vector<std::string> split_words(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> words;
    std::string word;
    while (in >> word) words.push_back(word);
    return words;
}

bool starts_with(const std::string& text, const std::string& prefix) {
    return text.size() >= prefix.size() && text.compare(0, prefix.size(), prefix) == 0;
}

double parse_number(const std::string& text, const std::string& what) {
    std::string token = trim(text);
    if (token.empty()) throw Error(what + ": empty number");
    char* end = nullptr;
    double value = std::strtod(token.c_str(), &end);
    if (end != token.c_str() + token.size()) throw Error(what + ": '" + token + "' is not a number");
    if (!std::isfinite(value)) throw Error(what + ": '" + token + "' is not finite");
    return value;
}

double parse_spice_number(const std::string& text, const std::string& what) {
    std::string token = lower(trim(text));
    static const std::regex pattern(R"(^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$)");
    std::smatch match;
    if (!std::regex_match(token, match, pattern)) throw Error(what + ": '" + text + "' is not a SPICE number");
    double value = parse_number(match[1].str(), what);
    static const std::map<std::string, double> scale = {{"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
                                                        {"m", 1e-3},  {"k", 1e3},    {"meg", 1e6}, {"g", 1e9},
                                                        {"t", 1e12}};
    if (match[2].matched) value *= scale.at(match[2].str());
    return value;
}

std::string format_g(double value, int digits) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
    return buffer;
}

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values) {
    std::string out;
    size_t at = 0;
    while (true) {
        size_t open = text.find("{{", at);
        if (open == std::string::npos) break;
        size_t close = text.find("}}", open);
        if (close == std::string::npos) throw Error("deck template: unclosed {{ placeholder");
        std::string name = text.substr(open + 2, close - open - 2);
        auto found = values.find(name);
        if (found == values.end()) throw Error("deck template: no value for {{" + name + "}}");
        out += text.substr(at, open - at) + found->second;
        at = close + 2;
    }
    return out + text.substr(at);
}

CommandResult run_command(const std::string& command) {
    CommandResult result;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe) throw Error("cannot run: " + command);
    char buffer[4096];
    size_t count;
    while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0) result.output.append(buffer, count);
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

std::string source_commit() {
    std::string commit = trim(run_command("git rev-parse --short HEAD 2>/dev/null").output);
    if (commit.empty()) return "unknown (not a git checkout)";
    if (!trim(run_command("git status --porcelain --untracked-files=no 2>/dev/null").output).empty())
        commit += " with uncommitted changes";
    return commit;
}

}  // namespace etch
