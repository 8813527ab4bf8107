// The source tree this binary was built from: it reads its deck templates
// (decks/), Tcl scripts (tcl/), report templates and reports/unmet.md there.
#pragma once
#include <string>

namespace js {

// The path is compiled into SourceTree.cpp alone: the other objects do not
// depend on where the tree lies, so a compiler cache reuses them for a copy
// of the tree built elsewhere.
const std::string& sourceTreeDir();

}  // namespace js
