// sky130_fd_sc_hd__nand2_1 <-> nand2_1: commands take either.
#pragma once
#include <string>
#include <vector>

namespace js {

inline const std::string& cellLibraryPrefix() {
  static const std::string prefix = "sky130_fd_sc_hd__";
  return prefix;
}
inline std::string fullCellName(const std::string& name) {
  return name.rfind(cellLibraryPrefix(), 0) == 0 ? name : cellLibraryPrefix() + name;
}
inline std::string shortCellName(const std::string& name) {
  return name.rfind(cellLibraryPrefix(), 0) == 0 ? name.substr(cellLibraryPrefix().size()) : name;
}
// The 7 lab cells (the Makefile's CELLS default), full names: the commands'
// default cell set.
inline const std::vector<std::string>& labCellNames() {
  static const std::vector<std::string> cells = {
      "sky130_fd_sc_hd__lpflow_inputiso0p_1",  "sky130_fd_sc_hd__lpflow_inputiso1n_1",
      "sky130_fd_sc_hd__lpflow_isobufsrc_4",   "sky130_fd_sc_hd__lpflow_clkbufkapwr_8",
      "sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_inputisolatch_1",
      "sky130_fd_sc_hd__nand2_1"};
  return cells;
}

}  // namespace js
