// The command line of the commands that simulate one cell at one corner
// (characterise, constraints): --cell --corner --out [--cache] [--netlist]
// [--decks DIR] [--part K/N] [-q],
// checked before anything runs (corner read, output directory writable).
#pragma once
#include <string>

#include "cell/CellName.h"
#include "corner/Corner.h"
#include "flow/SlewPart.h"
#include "util/CommandLine.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

namespace js {

struct CellRunArgs {
  std::string cell, cornerPath, outDir, netlist, decksDir, cacheDir = "cache";
  bool quiet = false;
  SlewPart part;   // --part K/N: slew rows K, K+N, ... (the whole grid when absent)
  Corner corner;

  // takesDecks: --decks DIR, the deck templates of this whole run (TemplateText::useTemplateDir).
  static CellRunArgs parse(int argc, char** argv, bool takesNetlist, bool takesDecks = false) {
    CellRunArgs a;
    CommandLine cl(argc, argv);
    while (cl.next()) {
      if (cl.is("--cell")) a.cell = cl.value();
      else if (cl.is("--corner")) a.cornerPath = cl.value();
      else if (cl.is("--out")) a.outDir = cl.value();
      else if (cl.is("--cache")) a.cacheDir = cl.value();
      else if (takesNetlist && cl.is("--netlist")) a.netlist = cl.value();
      else if (takesDecks && cl.is("--decks")) a.decksDir = cl.value();
      else if (cl.is("--part")) a.part = SlewPart::parse(cl.value());
      else if (cl.is("-q")) a.quiet = true;
      else cl.unknown();
    }
    if (a.cell.empty()) cl.fail(10, "--cell is required");
    if (a.cornerPath.empty() || a.outDir.empty()) cl.fail(11, "--corner and --out are required");
    // Every deck needs spiceinit: a folder without it is not a copy of decks/.
    if (!a.decksDir.empty() && !fileExists(a.decksDir + "/spiceinit"))
      cl.fail(53, "--decks " + a.decksDir + " holds no spiceinit: not a deck template folder (a copy of decks/)");
    if (!a.decksDir.empty()) TemplateText::useTemplateDir(a.decksDir);
    a.cell = fullCellName(a.cell);
    a.corner = CornerReader::read(a.cornerPath);
    requireWritableDir(a.outDir);
    return a;
  }
};

}  // namespace js
