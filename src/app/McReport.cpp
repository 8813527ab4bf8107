// reports/monte-carlo.md from the sections the monte-carlo parts leave.
#include <sstream>

#include "app/MonteCarloParts.h"
#include "util/FileUtil.h"

namespace js {

std::string McOptions::command() const {
  std::ostringstream c;
  c << "joulescale monte-carlo --out " << outDir << " --cache " << cacheDir << " --jobs " << jobs << " --samples "
    << samples << " --seed " << seed << " --parts ";
  std::string parts;
  if (partVm) parts += "vm";
  if (partSpread) parts += std::string(parts.empty() ? "" : ",") + "spread";
  if (partPocv) parts += std::string(parts.empty() ? "" : ",") + "pocv";
  c << parts;
  if (!vdds.empty()) c << " --vdds " << joinNumbers(vdds);
  c << " --temps ";
  for (size_t i = 0; i < temps.size(); ++i) c << (i ? "," : "") << formatDouble(temps[i]);
  if (!libDir.empty()) c << " --lib " << libDir;
  if (partPocv && leftOutPath != LeftOutList::defaultPath()) c << " --left-out " << leftOutPath;
  if (!reportPath.empty()) c << " --report " << reportPath;
  std::string s = c.str();
  // joinNumbers separates by spaces; the flag takes commas
  for (size_t p = s.find("--vdds "); p != std::string::npos && p < s.size(); p = std::string::npos) {
    size_t start = p + 7, end = s.find(" --", start);
    for (size_t k = start; k < end; ++k)
      if (s[k] == ' ') s[k] = ',';
  }
  return s;
}

std::string McReport::markdown(const McOptions& o) const {
  std::ostringstream md;
  md << "# Monte Carlo with the kit's statistical models (issue 15)\n\n"
     << "Regenerate with `make monte-carlo` (runs `" << o.command() << "`).\n"
     << "Every number comes from this project's ngspice runs of `combined/sky130.lib.spice`. One deck per "
        "sample: sample i carries `.option seed=" << o.seed << "+i` ahead of the `.lib` line, so it draws the "
        "same agauss values on every machine and run, and the run cache keys on it (the seed is in the deck "
        "text). How to rerun one sample alone: docs/monte-carlo.md.\n\n";
  md << vmSection << "\n" << spreadSection << "\n" << pocvSection << "\n## Run time\n\n"
     << "This run (decks served from the run cache count as 0 s; the cold-cache times of 100 samples are in "
        "reports/performance.md):\n\n"
     << runtimeSection;
  return md.str();
}

}  // namespace js
