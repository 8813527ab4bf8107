// Reads a file written by ngspice `wrdata` with wr_singlescale and
// wr_vecnames: a header of vector names, then one row of numbers per index.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace js {

class WrdataTable {
public:
  static WrdataTable read(const std::string& path);   // throws FlowError 801
  static WrdataTable parse(const std::string& text, const std::string& nameForErrors);

  bool has(const std::string& column) const { return columns_.count(column) != 0; }
  const std::vector<double>& column(const std::string& name) const;   // throws FlowError 802
  size_t rows() const { return rows_; }

private:
  std::map<std::string, std::vector<double>> columns_;
  std::string name_;
  size_t rows_ = 0;
};

}  // namespace js
