// A section of reports/kit-agreement.md written by its own kit-compare run
// (`kit-compare --section extracted`, `make kit-agreement NETLIST=extracted`)
// between markers, so the plain run and the extracted run each regenerate
// only their part of the one report.
#pragma once
#include <string>
#include <vector>

#include "verify/KitAgreement.h"

namespace js {

struct SectionCorner {
  std::string name;
  std::vector<KitErrorPoint> points;
  size_t failed = 0, missing = 0, unmatched = 0;
};

struct SectionOutcome {
  std::string markdown;                 // the section, markers included
  bool pass = false;                    // both gates met, no failed point, no missing CSV
  std::vector<std::string> failures;    // one line per written corner (or the overall median) past the limit
};

class KitSection {
public:
  static std::string beginMarker(const std::string& name);
  static std::string endMarker(const std::string& name);
  // `report` with section `name` replaced by `section` (appended if absent).
  static std::string splice(const std::string& report, const std::string& name, const std::string& section);
  // Every marked section of `old`, appended to a freshly written `fresh` report.
  static std::string keepSections(const std::string& old, const std::string& fresh);

  // The extracted-netlist section: the gates median |delay error| per corner
  // and over all, against `limit`, over the written points (`split`: what
  // reports/unmet.md leaves out is reported on lines of its own); the
  // histogram; the largest per-arc medians.
  static SectionOutcome extracted(const std::vector<SectionCorner>& corners, const KitWritten& split,
                                  const std::vector<KitErrorStats>& stats, size_t cells, double limit,
                                  const std::string& figure, const std::string& outDir);
};

}  // namespace js
