// Writes Liberty for cells characterised at one named corner.  The header
// (units, thresholds, derates, nominal PVT, operating_conditions, voltage_map,
// lu_table_template) is the kit's for the corner's kit_corner; area comes from
// the kit; every table value, capacitance and leakage comes from our CSVs.
// Methods follow the Liberty group hierarchy, like OpenSTA's LibertyWriter.
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "corner/Corner.h"
#include "corner/LeftOut.h"
#include "liberty/InternalPowerWriter.h"
#include "liberty/KitLibrary.h"
#include "table/CellTables.h"

namespace js {

// Everything the writer needs for one cell.
struct CellEntry {
  CellModel model;
  CellTables tables;
  double area = 0;     // um^2, from the kit's Liberty
  IndexGrid kitGrid;   // the kit's grid of the cell (for the grid comment); may be empty
};

// A merged library and what went into it: the merge line counts these.
struct MergedLibrary {
  std::string text;
  std::vector<std::string> cells;     // merged, in the order of the inputs
  std::vector<std::string> leftOut;   // left out at the corner (reports/unmet.md), in name order
};

// Which pins play which isolation role, and why (see isolationRoles()).
struct IsolationRoles {
  bool isolationCell = false;
  std::string enablePin, dataPin;
  bool alwaysOn = false;
};

class LibertyWriter {
public:
  // Throws FlowError 1001 if the corner is not one PVT point (one vdd, one
  // temperature, one value per supply.X rail), 1008 if the kit header lacks
  // an attribute we copy.
  LibertyWriter(const KitLibrary& kit, const Corner& corner);

  // Full text of a library holding `cells`.  Throws FlowError 1005 naming
  // cell, arc, table and point when any measured point failed (1230 for a
  // failed constraint point, 1231 when the kit has no template for a
  // constraint table's shape).
  std::string writeLibrary(const std::string& libraryName, const std::vector<CellEntry>& cells);
  // Merged library: the header for this corner and the cell groups of the
  // per-cell files, which must have been written for the same corner and kit
  // (FlowError 1009 otherwise).  A cell left out at this corner is not merged
  // (its file may be missing: `joulescale liberty` writes none); a file that
  // still holds a left-out arc is FlowError 3612.  At least one cell must stay
  // (FlowError 3613).
  MergedLibrary mergeLibraries(const std::string& libraryName, const std::vector<std::string>& paths,
                               const LeftOutList& leftOut);
  // Takes the arcs left out at this corner from the cell; returns a line for each.
  std::vector<std::string> leaveOutArcs(CellEntry& cell, const LeftOutList& leftOut) const;

  // joulescale_<corner> (merged) or joulescale_<corner>__<cell> (one cell).
  static std::string libraryName(const Corner& corner, const std::string& cell = "");
  // Rules from the kit's lpflow naming plus checks against the cell model.
  static IsolationRoles isolationRoles(const CellModel& model);

  // True when the corner's process, vdd and temperature are the kit corner's own.
  bool kitPoint() const { return kitPoint_; }
  double vdd() const { return vdd_; }
  double temperature() const { return temp_; }
  // Remarks for the command's report (grid scale mismatches, axis coverage).
  const std::vector<std::string>& notes() const { return notes_; }

private:
  void writeBanner(const std::string& libraryName);
  void writeHeader();
  void writeOperatingConditions();
  void writeVoltageMap();
  void writeCell(const CellEntry& cell);
  void writeGridComment(const CellEntry& cell);
  void writePgPin(const CellModel& model, const Pin& pin);
  void writeLeakage(const CellEntry& cell);
  void writeLatch(const OutputFunction& function);
  void writePin(const CellEntry& cell, const Pin& pin, const IsolationRoles& roles);
  // A timing group and one of its tables.
  void writeTiming(const CellEntry& cell, const ArcTables& arc);
  void writeTable(const CellEntry& cell, const ArcTables& arc, const NldmTable& table);
  // setup_falling / hold_falling / min_pulse_width groups of an input pin.
  void writeConstraint(const CellEntry& cell, const ConstraintGroup& group);
  void writeConstraintTable(const CellEntry& cell, const ConstraintGroup& group, const ConstraintTable& table);
  // Verbatim copy of a kit header group or attribute (quoting by value type).
  void writeKitGroup(const LibertyGroup& group);
  // del_1_13_7 for a corner with slew_refine/load_refine: the kit's delay
  // template with the refined axis lengths (placeholder index as the kit's).
  void writeRefinedTemplates();
  // The kit's lu_table_templates and, for a refined corner, the refined delay
  // templates: computed once, from the kit and the corner.
  void collectTemplates();
  // Chosen index points (corner `axes = FILE`, corner/IndexAxes.h;
  // LibertyChosenGrid.cpp): a del_1_<n>_<m> template per chosen grid size,
  // the banner line, and the cell comment (true when the cell has chosen axes).
  void addChosenTemplates();
  void writeChosenGridBanner();
  bool writeChosenGridComment(const CellEntry& cell);
  void writeKitAttribute(const LibertyAttribute& attr);
  const LibertyAttribute& requireKitAttribute(const std::string& name) const;

  void line(const std::string& text);
  void open(const std::string& text);   // "text {" and indent
  void close();                         // "}" and outdent
  std::string time(double seconds) const;
  std::string cap(double farads) const;
  std::string power(double watts) const;
  std::string numberList(const std::vector<double>& v, double unit) const;

  const KitLibrary& kit_;
  const Corner& corner_;
  struct TableTemplate {
    std::string name, variable1, variable2;
    size_t size1 = 0, size2 = 0;
    bool refined = false;   // ours (writeRefinedTemplates), not the kit's
  };
  std::vector<TableTemplate> templates_;   // collectTemplates
  double vdd_ = 0, temp_ = 0;
  bool kitPoint_ = false;
  double timeUnit_ = 1e-9, capUnit_ = 1e-12, powerUnit_ = 1e-9;   // SI per Liberty unit
  std::string out_;
  int indent_ = 0;
  std::vector<std::string> notes_;
  InternalPowerWriter power_;   // internal_power groups and their templates (issue 16)
};

}  // namespace js
