// joulescale junction --out DIR [--cache DIR] [--trip-report FILE] [--device-report FILE]
// What the layout's junction areas change at cold, low VDD (issue 17): the
// plain inverter of the trip-voltage report (lpflow_clkinvkapwr_2 A->Y) from
// the kit netlist (no ad/as/pd/ps) and from its Magic-extracted, LVS-checked
// netlist: V_M from the same DC transfer sweep, and each output transistor's
// off-state drain and source current with and without its extracted geometry.
// Writes DIR/junction-vtc.csv, DIR/junction-devices.csv and a "junction"
// section into each report (the rest of the report is left as it is).
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>

#include "app/Command.h"
#include "app/KitSection.h"
#include "device/InvertingStage.h"
#include "device/JunctionDeck.h"
#include "device/VtcSweep.h"
#include "extract/LayoutExtractor.h"
#include "flow/Characteriser.h"
#include "sim/RunCache.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

const std::string kCell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
const std::vector<double> kVdds{0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.8};
const std::vector<double> kTemps{-40, 25};
constexpr double kVds = 0.3;   // V: the |V_ds| of the trip report's I_off table


struct VtcRun {
  std::vector<VtcPoint> points;
  bool hit = false;
  double seconds = 0;
};

VtcRun sweep(RunCache& cache, const CellModel& cell, const InvertingStage& st, const VtcGrid& grid,
             const std::string& modelLib, const std::string& label) {
  VtcRun r;
  std::string deck = VtcSweep::writeDeck(cell, st, grid, modelLib);
  std::string dir = cache.runOrReuse(deck, {VtcSweep::resultFile}, label, r.hit, r.seconds);
  r.points = VtcSweep::read(WrdataTable::read(dir + "/" + VtcSweep::resultFile), grid,
                            dir + "/" + VtcSweep::resultFile);
  return r;
}

void spliceInto(const std::string& path, const std::string& section) {
  std::string old;
  if (!readFile(path, old)) throw FlowError(3206, path, "cannot read the report to add the junction section to");
  writeFileAtomic(path, KitSection::splice(old, "junction",
                                           KitSection::beginMarker("junction") + "\n" + section + "\n" +
                                               KitSection::endMarker("junction") + "\n"));
}

}  // namespace

const char* kJunctionHelp =
    "usage: joulescale junction --out DIR [--cache DIR] [--trip-report FILE] [--device-report FILE]\n"
    "\n"
    "What the layout's junction areas (ad/as/pd/ps, which the kit netlists lack) change at\n"
    "cold, low VDD: V_M of lpflow_clkinvkapwr_2 A->Y from the kit netlist and from its\n"
    "Magic-extracted, LVS-checked netlist (-40 and 25 C, 0.2 .. 1.8 V), and the off-state\n"
    "drain and source currents of its output transistors with and without their extracted\n"
    "geometry.  Writes DIR/junction-vtc.csv, DIR/junction-devices.csv and a `junction`\n"
    "section into each report given.\n";

int runJunctionCommand(int argc, char** argv) {
  std::string outDir, cacheDir = "cache", tripReport, deviceReport;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--out")) outDir = cl.value();
    else if (cl.is("--cache")) cacheDir = cl.value();
    else if (cl.is("--trip-report")) tripReport = cl.value();
    else if (cl.is("--device-report")) deviceReport = cl.value();
    else if (cl.is("--help") || cl.is("-h")) {
      std::fputs(kJunctionHelp, stdout);
      return 0;
    } else cl.unknown();
  }
  if (outDir.empty()) cl.fail(61, "junction needs --out DIR");
  requireWritableDir(outDir);

  FlowPaths paths = FlowPaths::fromEnvironment(cacheDir);
  Characteriser flow(paths);
  CellModel plain = flow.cellModel(kCell);
  const InvertingStage* stage = nullptr;
  auto stages = StageFinder::find(plain);
  for (const auto& st : stages)
    if (st.plainInverter) stage = &st;
  if (!stage) throw FlowError(3207, kCell, "no plain inverter stage to compare");
  Extraction ex = LayoutExtractor(paths.pdkRoot).extract(kCell, outDir + "/extracted");
  CellModel extracted = plain;
  extracted.netlist = NetlistReader::readCell(ex.netlistPath, kCell);

  RunCache cache(paths.cacheDir, RunCache::modelIdentity(paths.modelDir()));
  VtcGrid grid;
  grid.vdds = kVdds;
  grid.temps = kTemps;
  VtcRun vp = sweep(cache, plain, *stage, grid, paths.modelLib(), stage->label() + " VTC, kit netlist");
  VtcRun ve = sweep(cache, extracted, *stage, grid, paths.modelLib(), stage->label() + " VTC, extracted");

  std::vector<JunctionDevice> devices = JunctionDeck::devicesAt(extracted.netlist.text, kCell, stage->output);
  std::string deck = JunctionDeck::write(kCell, devices, kTemps, kVds, paths.modelLib());
  bool hit = false;
  double seconds = 0;
  std::string dir = cache.runOrReuse(deck, {JunctionDeck::resultFile}, kCell + " junction currents", hit, seconds);
  auto currents = JunctionDeck::read(WrdataTable::read(dir + "/" + JunctionDeck::resultFile), devices.size(),
                                     kTemps, dir + "/" + JunctionDeck::resultFile);

  const std::string command = "joulescale junction --out " + outDir + " --cache " + cacheDir +
                              (tripReport.empty() ? "" : " --trip-report " + tripReport) +
                              (deviceReport.empty() ? "" : " --device-report " + deviceReport);

  // V_M: kit netlist against extracted, same deck otherwise.
  std::ostringstream csv, md;
  csv << "temp_c,vdd_v,status_kit,vm_kit_v,gain_kit,status_extracted,vm_extracted_v,gain_extracted,dvm_mv\n";
  md << "## What the extracted junction areas change (issue 17)\n\n"
     << "Regenerate with `make junction` (runs `" << command << "`). " << stage->label()
     << " from the kit netlist (no ad/as/pd/ps: BSIM4's fixed junction saturation current) and from its "
        "Magic-extracted, LVS-checked netlist (`joulescale extract`: the layout's ad/as/pd/ps and parasitic "
        "capacitances), the same DC transfer deck (`decks/vtc.sp`, tt) otherwise; a V_M only where both are "
        "working inverters.\n\n"
     << "| T (C) | VDD (V) | V_M kit netlist (mV) | V_M extracted (mV) | extracted - kit (mV) | gain kit / extracted |\n"
     << "|---|---|---|---|---|---|\n";
  for (size_t i = 0; i < vp.points.size(); ++i) {
    const VtcPoint& a = vp.points[i];
    const VtcPoint& b = ve.points[i];
    bool both = a.ok() && b.ok();
    double d = both ? (b.vm - a.vm) * 1e3 : 0;
    if (std::fabs(d) < 0.05) d = 0;   // no "-0.0"
    csv << formatDouble(a.temp) << "," << formatDouble(a.vdd) << "," << a.status << ","
        << (a.ok() ? formatDouble(a.vm, 8) : "") << "," << formatDouble(a.gain, 6) << "," << b.status << ","
        << (b.ok() ? formatDouble(b.vm, 8) : "") << "," << formatDouble(b.gain, 6) << ","
        << (both ? formatDouble(d, 6) : "") << "\n";
    md << "| " << formatDouble(a.temp) << " | " << formatDouble(a.vdd) << " | "
       << (a.ok() ? formatNumber("%.1f", a.vm * 1e3) : "not an inverter: " + a.status) << " | "
       << (b.ok() ? formatNumber("%.1f", b.vm * 1e3) : "not an inverter: " + b.status) << " | "
       << (both ? formatNumber("%+.1f", d) : "-") << " | " << formatNumber("%.2f", a.gain) << " / " << formatNumber("%.2f", b.gain)
       << " |\n";
  }
  const auto [maxColdLow, maxWarm] = JunctionDeck::largestVmShifts(vp.points, ve.points);
  md << "\nLargest |extracted - kit| V_M: " << formatNumber("%.1f", maxColdLow) << " mV at -40 C and VDD <= 0.6 V, "
     << formatNumber("%.1f", maxWarm) << " mV at 25 C (all VDD).\n";

  // Devices: off-state currents with and without the layout's geometry.
  std::ostringstream dcsv, dmd;
  dcsv << "device,model,w_um,l_um,ad_um2,pd_um,as_um2,ps_um,temp_c,vds_abs_v,"
          "drain_kit_a,source_kit_a,drain_extracted_a,source_extracted_a\n";
  dmd << "## What the extracted junction areas change (issue 17)\n\n"
      << "Regenerate with `make junction` (runs `" << command << "`). The transistors of " << kCell
      << " with a terminal on its output " << stage->output
      << ", each twice in one deck (`decks/junction_iv.sp`, tt): as the kit netlist gives it (w, l only) and with "
         "the ad/as/pd/ps Magic extracts from the layout (drain = the output side). Off state: V_gs = 0, |V_ds| = "
      << formatDouble(kVds) << " V, source and body at 0. The drain current carries the drain junction's current, "
         "the source current the channel's.\n\n"
      << "| device | model | W (um) | drain ad (um^2) / pd (um) | T (C) | drain I_off kit netlist (A) | drain I_off "
         "extracted (A) | extracted / kit | channel I_off (A) |\n|---|---|---|---|---|---|---|---|---|\n";
  for (size_t k = 0; k < devices.size(); ++k) {
    const JunctionDevice& d = devices[k];
    for (const auto& c : currents[k]) {
      dcsv << d.name << "," << d.model << "," << formatDouble(d.w) << "," << formatDouble(d.l) << ","
           << formatDouble(d.ad) << "," << formatDouble(d.pd) << "," << formatDouble(d.as) << ","
           << formatDouble(d.ps) << "," << formatDouble(c.temp) << "," << formatDouble(kVds) << ","
           << formatDouble(c.drainPlain, 6) << "," << formatDouble(c.sourcePlain, 6) << ","
           << formatDouble(c.drainExtracted, 6) << "," << formatDouble(c.sourceExtracted, 6) << "\n";
      std::string shortModel = d.model.substr(d.model.rfind("__") == std::string::npos ? 0 : d.model.rfind("__") + 2);
      dmd << "| " << d.name << " | " << shortModel << " | " << formatDouble(d.w) << " | " << formatDouble(d.ad)
          << " / " << formatDouble(d.pd) << " | " << formatDouble(c.temp) << " | " << formatNumber("%.3g", c.drainPlain)
          << " | " << formatNumber("%.3g", c.drainExtracted) << " | "
          << (c.drainPlain > 0 ? formatNumber("%.3g", c.drainExtracted / c.drainPlain) : "-") << " | "
          << formatNumber("%.3g", c.sourceExtracted) << " |\n";
    }
  }
  dmd << "\nDrain I_off extracted / kit netlist, over these devices:";
  for (size_t i = 0; i < kTemps.size(); ++i) {
    const auto [lo, hi] = JunctionDeck::drainRatioRange(currents, i);
    dmd << (i ? ";" : "") << " " << formatNumber("%.3g", lo) << " .. " << formatNumber("%.3g", hi) << " at " << formatDouble(kTemps[i])
        << " C";
  }
  dmd << ".\n";
  writeFileAtomic(outDir + "/junction-vtc.csv", csv.str());
  writeFileAtomic(outDir + "/junction-devices.csv", dcsv.str());
  if (!tripReport.empty()) spliceInto(tripReport, md.str());
  if (!deviceReport.empty()) spliceInto(deviceReport, dmd.str());
  std::printf("junction %s: V_M extracted - kit up to %.1f mV (-40 C, VDD <= 0.6 V), %.1f mV (25 C); %zu devices; "
              "-> %s\n",
              stage->label().c_str(), maxColdLow, maxWarm, devices.size(), outDir.c_str());
  return 0;
}

namespace {
const CommandRegistration registration{
    {"junction", "what the layout's junction areas change at cold, low VDD (V_M, I_off)", kJunctionHelp,
     runJunctionCommand}};
}  // namespace

}  // namespace js
