#pragma once

#include <cstddef>
#include <istream>
#include <string>
#include <vector>

namespace magvane {

// columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
class Waveform {
public:
    Waveform(std::vector<std::string> names, std::vector<std::vector<double>> columns);

    const std::vector<double>& time() const { return columns_.front(); }
    const std::vector<double>& column(const std::string& name) const;
    bool has_column(const std::string& name) const;
    const std::vector<std::string>& names() const { return names_; }
    std::size_t rows() const { return columns_.front().size(); }

private:
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

Waveform read_wrdata(std::istream& input, const std::string& source);
Waveform read_wrdata(const std::string& path);

}
