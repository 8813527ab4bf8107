// Shared helpers for the unit tests.
#pragma once
#include <cstdlib>
#include <string>

namespace js::test {

inline std::string sourceDir() { return JS_SOURCE_DIR; }
inline std::string casesDir() { return sourceDir() + "/tests/cases"; }
// Run cache shared by the tests that run ngspice (JS_TEST_CACHE or build/test-cache).
inline std::string testCache() {
  if (const char* c = std::getenv("JS_TEST_CACHE")) return c;
  return std::string(JS_BINARY_DIR) + "/test-cache";
}
inline std::string pdkRoot() {
  const char* p = std::getenv("PDK_ROOT");
  return (p && *p) ? p : "/opt/pdk";
}

}  // namespace js::test
