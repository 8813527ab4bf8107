// joulescale device --out DIR [--cache DIR] [--report FILE] [--jobs N]
// Sweeps every transistor size of the lab cells and writes
// DIR/device-parameters.csv (per model, size, temperature),
// DIR/device-vdd.csv (the same per supply voltage) and the markdown report.
#include <cstdio>
#include <cstdlib>
#include <sstream>
#include <string>

#include "cell/CellName.h"
#include "flow/Characteriser.h"
#include "app/Command.h"
#include "app/KitSection.h"
#include "app/StudyArgs.h"
#include "device/DeviceStudy.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {


std::string fmt(const MaybeValue& v, double scale, int decimals) {
  if (!v) return "failed";
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.*f", decimals, *v * scale);
  return buf;
}
std::string sci(const MaybeValue& v, double scale) {
  if (!v) return "failed";
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.3g", *v * scale);
  return buf;
}

std::string report(const DeviceStudyResult& r, const std::string& command) {
  std::ostringstream o;
  o << "# Device parameters from ngspice sweeps (issue 6)\n\n"
    << "Regenerate with `make device` (runs `" << command << "`).\n"
    << "Every number below comes from this project's ngspice runs of the kit models "
       "(`combined/sky130.lib.spice`, section tt); a value that could not be extracted "
       "is printed as `failed` and listed at the end.\n\n"
    << "## Method\n\n"
    << "- One deck per model (`decks/device_iv.sp`), every size side by side; per temperature one nested "
       "DC sweep: |V_gs| 0 .. " << formatDouble(r.grid.vgsStop) << " V in " << formatDouble(r.grid.vgsStep * 1000)
    << " mV steps inside |V_ds| " << formatDouble(r.grid.vdsStart) << " .. " << formatDouble(r.grid.vdsStop)
    << " V in " << formatDouble(r.grid.vdsStep * 1000) << " mV steps. Source and body at 0 V; a PMOS sees "
       "negative gate and drain. `option gmin=1e-15`, `.option scale=1e-6` (w, l in um as in the kit netlist).\n"
    << "- Temperatures: ";
  for (size_t i = 0; i < r.grid.temps.size(); ++i) o << (i ? ", " : "") << formatDouble(r.grid.temps[i]);
  o << " C. Supply grid (|V_ds| = VDD rows of `device-vdd.csv`): ";
  for (size_t i = 0; i < r.vdds.size(); ++i) o << (i ? ", " : "") << formatDouble(r.vdds[i]);
  o << " V.\n"
    << "- Current: the **channel current read at the source**. The drain current also carries the "
       "drain-body junction current and GIDL; it is reported as `I_off,drain`. The kit netlists (and these decks) "
       "give no ad/as/pd/ps, and BSIM4 then takes a fixed 1e-14 A junction saturation current at every "
       "temperature, so at -40 C the drain current of every device sits near 1e-14 A or above while the "
       "channel's falls to 1e-17 .. 1e-19 A.\n"
    << "- **S**: the smallest swing, 1 / the steepest least-squares slope of log10(I_d) over 5 consecutive "
       "points (20 mV), at |V_ds| = " << formatDouble(r.grid.vdsStart) << " V (S_lin) and 1.8 V (S_sat).\n"
    << "- **eta** (DIBL): shift in V_gs of the subthreshold characteristic between |V_ds| = "
    << formatDouble(r.grid.vdsStart) << " V and 1.8 V (or VDD) at one current, divided by the V_ds difference. "
       "Both currents are first divided by (1 - exp(-V_ds/(kT/q))), the diffusion factor that Eq. 1 leaves "
       "out (at 50 mV it would otherwise add ~6 mV of apparent shift). The current level is the low-V_ds "
       "curve's steepest point, raised to half a decade above the high-V_ds curve's I_off when needed.\n"
    << "- **V_T**: maximum-transconductance linear extrapolation at |V_ds| = " << formatDouble(r.grid.vdsStart)
    << " V: V_gs(gm max) - I_d/gm - V_ds/2.\n"
    << "- **I_off**: channel current at V_gs = 0, |V_ds| = 1.8 V (per VDD in the CSV).\n"
    << "- **I_o** (Eq. 1): channel current per unit width at V_gs = V_T, |V_ds| = 1.8 V (as β-ratio modulation for UDVS, Eq. 1, "
       "defines it: V_gs = V_T, V_bs = 0, V_ds = V_dd).\n"
    << "- **kappa, n** (Eq. 8/9, lambda ignored): I_d = kappa W (V_gs - V_T,ap)^n fitted at |V_ds| = 1.8 V "
       "over V_gs from V_T + " << formatDouble(DeviceStudy::kFitAboveVt) << " V to 1.8 V, least squares on "
       "ln I_d with Eigen; V_T,ap is fitted too (scan, then golden section). `rms` is the rms of ln(I_fit/I).\n\n"
    << "## Sizes swept\n\n"
    << "The cells use **sky130_fd_pr__pfet_01v8_hvt for every PMOS**; sky130_fd_pr__pfet_01v8 is swept at the "
       "same sizes for comparison only. sky130_fd_pr__special_nfet_01v8 occurs only in lpflow_inputisolatch_1.\n\n"
    << "| model | W (um) | L (um) | used by |\n|---|---|---|---|\n";
  for (const auto& s : r.sizes) {
    std::string cells;
    for (const auto& c : s.usedBy) cells += (cells.empty() ? "" : ", ") + shortCellName(c);
    o << "| " << s.model << " | " << formatDouble(s.w * 1e6, 6) << " | " << formatDouble(s.l * 1e6, 6)
      << " | " << (cells.empty() ? "(comparison only)" : cells) << " |\n";
  }
  o << "\n## Parameters per model, size and temperature\n\n"
    << "S in mV/decade; eta in mV/V; V_T and V_T,ap in V; I_off in A (whole device); I_o in uA/um; "
       "kappa in uA/um/V^n.\n\n"
    << "| model | W | L | T (C) | S_lin | S_sat | eta | V_T | I_off | I_off,drain | I_o | n | kappa | V_T,ap | rms |\n"
    << "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& p : r.parameters) {
    o << "| " << p.size.model.substr(14) << " | " << formatDouble(p.size.w * 1e6, 6) << " | "
      << formatDouble(p.size.l * 1e6, 6) << " | " << formatDouble(p.temp) << " | " << fmt(p.sLin, 1e3, 1)
      << " | " << fmt(p.sSat, 1e3, 1) << " | " << fmt(p.eta, 1e3, 1) << " | " << fmt(p.vt, 1, 3) << " | "
      << sci(p.ioff, 1) << " | " << sci(p.ioffDrain, 1) << " | " << sci(p.io, 1e6 * 1e-6) << " | "
      << fmt(p.n, 1, 3) << " | " << sci(p.kappa, 1e6 * 1e-6) << " | " << fmt(p.vtAp, 1, 3) << " | "
      << fmt(p.fitRms, 1, 3) << " |\n";
  }
  // The inverter's devices per VDD at 25 C: what the Eq. 4 column of the trip report uses.
  o << "\n## Per supply voltage, the devices of lpflow_clkinvkapwr_2 at 25 C\n\n"
    << "|V_ds| = VDD; eta from " << formatDouble(r.grid.vdsStart) << " V to VDD. "
    << "S in mV/decade, eta in mV/V, channel I_off per um of width in fA/um.\n\n"
    << "| VDD (V) | S_n | eta_n | I_off,n | S_p (hvt) | eta_p (hvt) | I_off,p (hvt) |\n|---|---|---|---|---|---|---|\n";
  for (double v : r.vdds) {
    try {
      const auto& n = r.find("sky130_fd_pr__nfet_01v8", 0.42e-6, 0.15e-6, 25, v);
      const auto& p = r.find("sky130_fd_pr__pfet_01v8_hvt", 1e-6, 0.15e-6, 25, v);
      o << "| " << formatDouble(v) << " | " << fmt(n.s, 1e3, 1) << " | " << fmt(n.eta, 1e3, 1) << " | "
        << sci(n.ioff ? MaybeValue(*n.ioff / 0.42) : n.ioff, 1e15) << " | " << fmt(p.s, 1e3, 1) << " | "
        << fmt(p.eta, 1e3, 1) << " | " << sci(p.ioff, 1e15) << " |\n";
    } catch (const FlowError& e) {
      o << "| " << formatDouble(v) << " | " << e.line() << " ||||||\n";
    }
  }
  o << "\n## Failures\n\n";
  size_t failures = 0;
  for (const auto& p : r.parameters)
    for (const auto& f : p.failures) {
      o << "- " << p.size.label() << " at " << formatDouble(p.temp) << " C: " << f << "\n";
      ++failures;
    }
  for (const auto& p : r.vddParameters)
    for (const auto& f : p.failures) {
      o << "- " << p.size.label() << " at " << formatDouble(p.temp) << " C, VDD " << formatDouble(p.vdd)
        << " V: " << f << "\n";
      ++failures;
    }
  if (failures == 0) o << "None.\n";
  o << "\nCSV: `results/device/device-parameters.csv` (this table, SI units) and "
       "`results/device/device-vdd.csv` (per VDD, every size and temperature).\n";
  return o.str();
}

}  // namespace

const char* kDeviceHelp =
    "usage: joulescale device --out DIR [--cache DIR] [--report FILE] [--jobs N]\n"
    "\n"
    "Device sweeps of the lab cells' transistor sizes at each temperature, and the\n"
    "extracted S, eta, V_T, I_off, n and kappa (β-ratio modulation for UDVS, Eq. 1, 8, 9):\n"
    "DIR/device-parameters.csv, DIR/device-vdd.csv and the report.\n";

int runDeviceCommand(int argc, char** argv) {
  StudyArgs args = StudyArgs::parse(argc, argv, "device");
  const std::string& outDir = args.outDir;
  const std::string& cacheDir = args.cacheDir;
  const std::string& reportPath = args.reportPath;
  const unsigned jobs = args.jobs;
  FlowPaths paths = FlowPaths::fromEnvironment(cacheDir);
  DeviceStudyResult r = DeviceStudy::run(paths, DeviceGrid{}, DeviceStudy::defaultVdds(), jobs);
  makeDirs(outDir);
  writeFileAtomic(outDir + "/device-parameters.csv", DeviceStudy::parametersCsv(r.parameters));
  writeFileAtomic(outDir + "/device-vdd.csv", DeviceStudy::vddCsv(r.vddParameters));
  std::string command = "joulescale device --out " + outDir + " --cache " + cacheDir +
                        (reportPath.empty() ? "" : " --report " + reportPath);
  if (!reportPath.empty()) {
    std::string old;
    readFile(reportPath, old);   // keeps `joulescale junction`'s section
    writeFileAtomic(reportPath, KitSection::keepSections(old, report(r, command)));
  }
  size_t failed = 0;
  for (const auto& p : r.parameters) failed += p.failures.empty() ? 0 : 1;
  for (const auto& p : r.vddParameters) failed += p.failures.empty() ? 0 : 1;
  std::printf("device: %zu sizes x %zu temperatures, %zu decks (%zu from cache, ngspice %.1f s), "
              "%zu rows with a failed value -> %s\n",
              r.sizes.size(), r.grid.temps.size(), r.decks, r.cacheHits, r.ngspiceSeconds, failed,
              outDir.c_str());
  return failed == 0 ? 0 : 3;
}

namespace {
const CommandRegistration registration{
    {"device", "device sweeps and extracted S, eta, V_T, I_off, n, kappa (β-ratio modulation for UDVS, Eq. 1, 8, 9)", kDeviceHelp, runDeviceCommand}};
}  // namespace

}  // namespace js
