#include "waveform.hpp"

#include <charconv>
#include <cmath>
#include <fstream>
#include <stdexcept>
#include <string_view>

namespace magvane {

namespace {

std::vector<std::string_view> split(std::string_view line)
{
    std::vector<std::string_view> fields;
    std::size_t position = 0;
    while (true) {
        position = line.find_first_not_of(" \t\r", position);
        if (position == std::string_view::npos)
            break;
        std::size_t end = line.find_first_of(" \t\r", position);
        if (end == std::string_view::npos)
            end = line.size();
        fields.push_back(line.substr(position, end - position));
        position = end;
    }
    return fields;
}

// strip a leading plus, which from_chars rejects and strtod accepts
bool parse_number(std::string_view text, double& value)
{
    const char* first = text.data();
    const char* last = text.data() + text.size();
    if (first != last && *first == '+')
        ++first;
    auto [end, error] = std::from_chars(first, last, value);
    return error == std::errc() && end == last && std::isfinite(value);
}

std::runtime_error format_error(const std::string& source, std::size_t line_number, const std::string& what)
{
    return std::runtime_error(source + ": line " + std::to_string(line_number) + ": " + what);
}

}

Waveform::Waveform(std::vector<std::string> names, std::vector<std::vector<double>> columns)
    : names_(std::move(names)), columns_(std::move(columns))
{
    if (names_.empty() || names_.size() != columns_.size())
        throw std::runtime_error("waveform needs one name for every column");
}

bool Waveform::has_column(const std::string& name) const
{
    for (const auto& candidate : names_)
        if (candidate == name)
            return true;
    return false;
}

const std::vector<double>& Waveform::column(const std::string& name) const
{
    for (std::size_t i = 0; i < names_.size(); ++i)
        if (names_[i] == name)
            return columns_[i];

    std::string known;
    for (const auto& candidate : names_)
        known += " " + candidate;
    throw std::runtime_error("no column '" + name + "' (columns:" + known + ")");
}

Waveform read_wrdata(std::istream& input, const std::string& source)
{
    std::string line;
    std::size_t line_number = 0;

    // header, after any comment lines of a generated test case
    std::vector<std::string> names;
    while (names.empty() && std::getline(input, line)) {
        ++line_number;
        auto fields = split(line);
        if (!fields.empty() && fields.front().front() == '#')
            continue;
        for (auto field : fields)
            names.emplace_back(field);
    }
    if (names.empty())
        throw std::runtime_error(source + ": empty file");

    bool all_numbers = true;
    for (const auto& name : names) {
        double ignored;
        all_numbers = all_numbers && parse_number(name, ignored);
    }
    if (all_numbers)
        throw format_error(source, line_number, "no header line of column names (set wr_vecnames)");

    for (std::size_t i = 0; i < names.size(); ++i)
        for (std::size_t j = 0; j < i; ++j)
            if (names[i] == names[j])
                throw format_error(source, line_number, "column '" + names[i] + "' appears twice");

    // rows
    std::vector<std::vector<double>> columns(names.size());
    while (std::getline(input, line)) {
        ++line_number;
        auto fields = split(line);
        if (fields.empty())
            continue;
        if (fields.size() != names.size())
            throw format_error(source, line_number,
                "expected " + std::to_string(names.size()) + " values, found " + std::to_string(fields.size()));

        for (std::size_t i = 0; i < fields.size(); ++i) {
            double value;
            if (!parse_number(fields[i], value))
                throw format_error(source, line_number, "not a finite number: '" + std::string(fields[i]) + "'");
            columns[i].push_back(value);
        }

        const auto& time = columns.front();
        if (time.size() > 1 && time.back() < time[time.size() - 2])
            throw format_error(source, line_number, "time runs backwards");
    }
    if (input.bad())
        throw std::runtime_error(source + ": read error");
    if (columns.front().empty())
        throw std::runtime_error(source + ": no data rows");

    return Waveform(std::move(names), std::move(columns));
}

Waveform read_wrdata(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(path + ": cannot open");
    return read_wrdata(input, path);
}

}
