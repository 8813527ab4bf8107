// Where the kit's files lie and where runs are cached: the paths every
// stage that runs ngspice on the kit needs.
#pragma once
#include <string>

namespace js {

struct FlowPaths {
  std::string pdkRoot;     // $PDK_ROOT or /opt/pdk
  std::string cacheDir;    // run cache
  std::string netlistFile; // "" = the kit's; else another netlist (characterise --netlist)
  std::string netlist() const;    // sky130_fd_sc_hd.spice
  std::string modelLib() const;   // combined/sky130.lib.spice
  std::string modelDir() const;   // combined/
  // A corner's `models`: continuous -> modelLib(), discrete -> ngspice/sky130.lib.spice.
  std::string modelLibFor(const std::string& models) const;
  std::string modelDirFor(const std::string& models) const;
  std::string kitLiberty(const std::string& kitCorner) const;
  // PDK_ROOT from the environment; FlowError 901 if sky130A is not there.
  static FlowPaths fromEnvironment(const std::string& cacheDir);
};

}  // namespace js
