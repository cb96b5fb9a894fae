#pragma once
#include <stdexcept>
#include <string>

namespace sileak::liberty {

class ParseError : public std::runtime_error {
public:
    ParseError(const std::string& source, int line, int column, const std::string& message)
        : std::runtime_error(source + ":" + std::to_string(line) + ":" + std::to_string(column) + ": " +
                             message),
          source_(source), line_(line), column_(column), message_(message) {}
    const std::string& source() const { return source_; }
    int line() const { return line_; }
    int column() const { return column_; }
    const std::string& message() const { return message_; }

private:
    std::string source_;
    int line_;
    int column_;
    std::string message_;
};

}  // namespace sileak::liberty
