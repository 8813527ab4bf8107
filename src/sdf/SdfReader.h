// A small SDF reader for comparing two SDF files (ours and OpenSTA's
// write_sdf): per instance the IOPATH triples and the TIMINGCHECK triples,
// keyed as written.  INTERCONNECT entries are counted, not kept.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace js {

struct SdfTriple {
  double min = 0, typ = 0, max = 0;   // ns as written; typ = max when left empty
  bool present = false;               // "()" is not
};

struct SdfEntry {
  std::string instance, kind;         // kind: IOPATH, SETUP, HOLD, WIDTH, ...
  std::string from, to;               // IOPATH: input (edge removed) and output; checks: data/ref ports as written
  std::string fromEdge;               // posedge/negedge written on an IOPATH input, else ""
  std::vector<SdfTriple> values;      // IOPATH: rise, fall; checks: one
  std::string key() const { return instance + " " + kind + " " + from + " " + to; }
};

struct SdfFile {
  std::string design, timescale;
  std::vector<SdfEntry> entries;
  size_t interconnects = 0;           // INTERCONNECT entries seen (all zero here: no wire)
  double maxInterconnect = 0;         // largest |value| among them, ns
  const SdfEntry* find(const std::string& key) const;
};

class SdfReader {
public:
  // FlowError 2045 unreadable, 2046 syntax, 2047-2049 a malformed value
  // triple, 2050 not a DELAYFILE.
  static SdfFile read(const std::string& path);
  static SdfFile parse(const std::string& text, const std::string& nameForErrors);
};

}  // namespace js
