// Liberty tokens shared by the readers
#pragma once

#include <cctype>
#include <string>
#include <string_view>

namespace etch::liberty_tokens {

struct Token {
    enum class Kind { word, quoted, mark, end } kind = Kind::end;
    std::string value;
    int line = 0;
};

inline bool is_mark(char c) { return std::string_view("{}():;,").find(c) != std::string_view::npos; }

inline bool is_mark(const Token& token, char c) { return token.kind == Token::Kind::mark && token.value[0] == c; }

inline bool is_space(char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; }

// Length of a backslash line continuation starting at pos, or 0
inline size_t continuation_length(const std::string& text, size_t pos) {
    if (text[pos] != '\\') return 0;
    size_t after = pos + 1;
    while (after < text.size() && (text[after] == ' ' || text[after] == '\t' || text[after] == '\r')) ++after;
    return after < text.size() && text[after] == '\n' ? after - pos + 1 : 0;
}

}  // namespace etch::liberty_tokens
