#include "util/SourceTree.h"

namespace js {

const std::string& sourceTreeDir() {
  static const std::string dir = JS_SOURCE_DIR;
  return dir;
}

}  // namespace js
