// joulescale latch-report: the latch's constraint tables beside the kit's,
// with the difference in ps and %, into reports/templates/latch.md.in.
#include <cmath>
#include <cstdio>
#include <sstream>

#include "util/CommandLine.h"
#include "flow/Characteriser.h"
#include "app/Command.h"
#include "liberty/KitLibrary.h"
#include "table/CellTables.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/SourceTree.h"
#include "util/TemplateText.h"

namespace js {

namespace {

std::string fixed(double v, int digits) {
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.*f", digits, v);
  return buf;
}
std::string signedFixed(double v, int digits) { return (v >= 0 ? "+" : "") + fixed(v, digits); }

const ConstraintRow* find(const std::vector<ConstraintRow>& rows, const std::string& type, const std::string& table,
                          double related, double constrained) {
  for (const auto& r : rows)
    if (r.timingType == type && r.table == table && std::fabs(r.relatedPinTransition - related) < 1e-15 &&
        std::fabs(r.constrainedPinTransition - constrained) < 1e-15)
      return &r;
  return nullptr;
}

std::string cellText(const ConstraintRow* r, double kit) {
  if (!r || r->status != "ok") return "| " + std::string(r ? r->status : "missing") + " | " + fixed(kit * 1e12, 1) + " | | ";
  double ours = r->value * 1e12, k = kit * 1e12, diff = ours - k;
  std::string pct = std::fabs(k) > 0 ? signedFixed(100.0 * diff / std::fabs(k), 0) : "";
  return "| " + fixed(ours, 1) + " | " + fixed(k, 1) + " | " + signedFixed(diff, 1) + " | " + pct + " ";
}

}  // namespace

const char* kLatchReportHelp =
    "usage: joulescale latch-report --constraints CSV --out FILE.md [--kit-corner NAME]\n"
    "\n"
    "The latch's setup, hold and min_pulse_width tables from its constraints CSV\n"
    "beside the kit's at the same index points (reports/templates/latch.md.in).\n";

int runLatchReportCommand(int argc, char** argv) {
  std::string csvPath, kitCorner = "tt_025C_1v80", out, cell = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--constraints")) csvPath = cl.value();
    else if (cl.is("--kit-corner")) kitCorner = cl.value();
    else if (cl.is("--out")) out = cl.value();
    else cl.unknown();
  }
  if (csvPath.empty() || out.empty()) cl.fail(20, "latch-report needs --constraints and --out");
  std::string text;
  if (!readFile(csvPath, text)) throw FlowError(1250, csvPath, "cannot read constraints CSV");
  std::vector<ConstraintRow> rows = ConstraintRowSet::fromCsv(text, csvPath);
  KitLibrary kit = KitLibrary::read(kitLibertyPath(pdkRootFromEnv(), kitCorner));

  std::ostringstream tables;
  const char* titles[][3] = {{"setup_falling", "rise_constraint", "D rising"},
                             {"setup_falling", "fall_constraint", "D falling"},
                             {"hold_falling", "rise_constraint", "D rising"},
                             {"hold_falling", "fall_constraint", "D falling"}};
  for (const auto& t : titles) {
    KitTable k;
    if (!kit.table(cell, "D", "SLEEP_B", t[0], t[1], k))
      throw FlowError(1251, kitCorner, std::string("kit has no ") + t[0] + " " + t[1]);
    tables << "**" << t[0] << " " << t[1] << "** (" << t[2]
           << "), ps; rows: SLEEP_B transition, columns: D transition\n\n| SLEEP_B \\ D ";
    for (double c : k.index2) tables << "| " << fixed(c * 1e9, 2) << " ns ours | kit | diff ps | diff % ";
    tables << "|\n|---";
    for (size_t j = 0; j < k.index2.size(); ++j) tables << "|---:|---:|---:|---:";
    tables << "|\n";
    for (size_t i = 0; i < k.index1.size(); ++i) {
      tables << "| " << fixed(k.index1[i] * 1e9, 2) << " ns ";
      for (size_t j = 0; j < k.index2.size(); ++j)
        tables << cellText(find(rows, t[0], t[1], k.index1[i], k.index2[j]), k.values[i][j]);
      tables << "|\n";
    }
    tables << "\n";
  }
  KitTable w;
  if (kit.table(cell, "SLEEP_B", "SLEEP_B", "min_pulse_width", "rise_constraint", w)) {
    tables << "**min_pulse_width rise_constraint** (SLEEP_B high pulse), ps\n\n"
           << "| SLEEP_B transition | ours | kit | diff ps | diff % |\n|---|---:|---:|---:|---:|\n";
    for (size_t i = 0; i < w.index1.size(); ++i) {
      const ConstraintRow* r = nullptr;
      for (const auto& row : rows)
        if (row.timingType == "min_pulse_width" && std::fabs(row.relatedPinTransition - w.index1[i]) < 1e-15)
          r = &row;
      double kitValue = w.values.size() == 1 ? w.values[0][i] : w.values[i][0];
      tables << "| " << fixed(w.index1[i] * 1e9, 2) << " ns " << cellText(r, kitValue) << "|\n";
    }
    tables << "\n";
  }
  std::string tmpl;
  std::string tmplPath = sourceTreeDir() + "/reports/templates/latch.md.in";
  if (!readFile(tmplPath, tmpl)) throw FlowError(501, tmplPath, "cannot read report template");
  writeFileAtomic(out, TemplateText(tmpl, tmplPath).fill({{"TABLES", tables.str()}}));
  std::printf("latch-report: %s\n", out.c_str());
  return 0;
}

namespace {
const CommandRegistration registration{
    {"latch-report", "the latch's constraint tables beside the kit's (reports/latch.md)", kLatchReportHelp, runLatchReportCommand}};
}  // namespace

}  // namespace js
