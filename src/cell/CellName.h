// sky130_fd_sc_hd__nand2_1 <-> nand2_1: commands take either.
#pragma once
#include <string>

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

}  // namespace js
