#include "flow/FlowPaths.h"

#include <cstdlib>

#include "liberty/KitLibrary.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

std::string FlowPaths::netlist() const {
  if (!netlistFile.empty()) return netlistFile;
  return pdkRoot + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
}
std::string FlowPaths::modelDir() const { return pdkRoot + "/sky130A/libs.tech/combined"; }
std::string FlowPaths::modelLib() const { return modelDir() + "/sky130.lib.spice"; }
std::string FlowPaths::modelDirFor(const std::string& models) const {
  return models == "discrete" ? pdkRoot + "/sky130A/libs.tech/ngspice" : modelDir();
}
std::string FlowPaths::modelLibFor(const std::string& models) const {
  return modelDirFor(models) + "/sky130.lib.spice";
}
std::string FlowPaths::kitLiberty(const std::string& kitCorner) const {
  return kitLibertyPath(pdkRoot, kitCorner);
}

FlowPaths FlowPaths::fromEnvironment(const std::string& cacheDir) {
  FlowPaths p;
  const char* env = std::getenv("PDK_ROOT");
  p.pdkRoot = (env && *env) ? env : "/opt/pdk";
  p.cacheDir = cacheDir;
  if (!fileExists(p.pdkRoot + "/sky130A"))
    throw FlowError(901, "PDK_ROOT=" + p.pdkRoot, "no sky130A process kit there (set PDK_ROOT)");
  if (!fileExists(p.modelLib())) throw FlowError(909, p.modelLib(), "model library missing");
  return p;
}

}  // namespace js
