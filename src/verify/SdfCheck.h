// The checks of our SDF for a gate-level netlist (issue 14, part 2):
//  1. against OpenSTA's write_sdf on the same netlist and Liberty
//     (tcl/write_sdf.tcl): every IOPATH value, |difference| <= 2 %;
//  2. OpenSTA read_sdf of our SDF (tcl/read_sdf.tcl): zero warnings, every
//     arc annotated, and report_checks' path arrival equal to the sum of our
//     IOPATH values along the same path within 1 ps;
//  3. Icarus -gspecify with $sdf_annotate of our (delay-only) SDF onto our
//     Verilog models: a testbench toggles the clock port and records when
//     the clock reaches every latch enable pin; each arrival must equal the
//     sum of our IOPATH values along the clock path exactly (1 fs units).
#pragma once
#include <string>
#include <vector>

#include "liberty/LibertyLibrary.h"
#include "sdf/GateNetlist.h"
#include "sdf/SdfReader.h"
#include "sdf/SdfWriter.h"
#include "verify/StaDelay.h"

namespace js {

struct SdfDifference {
  std::string key;          // "u1 IOPATH A Y rise max"
  double ours = 0, ref = 0; // ns
  double relative() const;  // |ours - ref| / |ref| (absolute when ref is 0)
};

struct SdfComparison {
  size_t iopaths = 0, values = 0, checks = 0, checkValues = 0;
  std::vector<std::string> missing;     // in one file only
  SdfDifference worst, worstCheck;      // largest relative difference
  std::vector<SdfDifference> over;      // IOPATH values beyond the bound
  bool pass(double bound) const { return missing.empty() && values > 0 && worst.relative() <= bound; }
};

struct AnnotatedPath {
  bool inputRises = true;
  double staArrival = 0;        // s, report_checks after read_sdf
  double ourSum = 0;            // s, our IOPATH values (as written) along the path
  std::vector<std::string> stages;   // "u1/A->Y v"
};

struct AnnotationResult {
  std::string staLog;           // OpenSTA output
  size_t notAnnotated = 0;      // arcs report_annotated_delay/check list as not annotated
  std::vector<AnnotatedPath> paths;
};

struct ClockArrival {
  std::string pin;              // "u_en_latch/SLEEP_B"
  bool clockRises = true, pinRises = true;
  double expected = 0;          // s after the clock edge: our SDF path sum
  double simulated = -1;        // s after the clock edge: Icarus (-1: never seen)
  std::vector<std::string> path;
};

struct IcarusResult {
  std::string compileLog, runLog;
  std::vector<ClockArrival> arrivals;
  bool clean() const;           // no warning or error line in either log
};

class SdfCheck {
public:
  static SdfComparison compare(const SdfFile& ours, const SdfFile& ref);

  // OpenSTA's write_sdf into workDir/opensta.sdf; returns the path.
  static std::string openStaSdf(const std::string& liberty, const std::string& netlist, const std::string& top,
                                const SdfOptions& options, const std::string& workDir);
  // OpenSTA read_sdf of `sdf`, report_checks from `from` to `to` (ports).
  // FlowError 2070 a file that is not there, 2073 an unreadable netlist,
  // 2074 a report without both paths, 2075/2076 a reported stage we cannot
  // match to an instance / to one of our IOPATHs.
  static AnnotationResult annotate(const std::string& liberty, const std::string& netlist, const GateNetlist& gates,
                                   const std::string& sdf, const SdfWriter& ours, const std::string& from,
                                   const std::string& to, const std::string& workDir);
  // Icarus: our models for every cell of the netlist, the netlist, a
  // testbench that annotates `sdf` (delay-only) and toggles `clock`.
  // FlowError 2071 / 2084 when iverilog / vvp cannot run or fails; the
  // clock walk: 2077 unknown cell, 2072 a non-unate arc on the clock path,
  // 2078 a clock arc without IOPATH, 2079 no latch clocked from the port.
  static IcarusResult icarus(const LibertyLibrary& lib, const std::string& netlist, const GateNetlist& gates,
                             const std::string& sdf, const SdfWriter& ours, const std::string& clock,
                             const std::string& workDir);

  // The clock pins (latch enables) of a netlist and our arrival at each for
  // one clock edge, walking back through combinational cells to `clock`.
  static std::vector<ClockArrival> clockArrivals(const LibertyLibrary& lib, const GateNetlist& gates,
                                                 const SdfWriter& ours, const std::string& clock, bool clockRises);
  static std::string report(const SdfComparison& cmp, const AnnotationResult& ann, const IcarusResult& ica,
                            const std::vector<std::string>& extrapolations, const std::string& command);
};

}  // namespace js
