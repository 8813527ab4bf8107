// The model cards a deck loads for one process section of the kit's combined
// library (combined/sky130.lib.spice).  `.lib <file> tt` loads every device
// of the kit, discrete legacy models included: 6-7 s of ngspice's time before
// the first step (measured; the continuous FET models alone load in 0.2 s),
// which a one-point direct deck pays once per point.  When every device a
// cell uses is defined in the section's continuous model files or has its own
// discrete file family there (sky130_fd_pr__<device>__*.spice, the latch's
// special_nfet_01v8), the cards are the section's own parameters and
// includes, less the files that define no such device; else the whole section.
#pragma once
#include <set>
#include <string>

namespace js {

class DirectModelCards {
public:
  // The lines that load `section` of `modelLib` for `devices` (model names,
  // e.g. sky130_fd_pr__nfet_01v8).  Throws FlowError when the section is not
  // in the file.
  static std::string forDevices(const std::string& modelLib, const std::string& section,
                                const std::set<std::string>& devices);
  // The whole section: `.lib "<modelLib>" <section>`.
  static std::string wholeSection(const std::string& modelLib, const std::string& section);

private:
  static std::string select(const std::string& modelLib, const std::string& section,
                            const std::set<std::string>& devices);
};

}  // namespace js
