// The corner key `models`: which of the kit's two sky130 model libraries a
// corner's decks load (issue 17: the kit's ff/ss tables follow the discrete one).
#include <gtest/gtest.h>

#include "TestSupport.h"
#include "corner/Corner.h"
#include "flow/FlowPaths.h"
#include "util/Error.h"
#include "util/FileUtil.h"

using namespace js;

namespace {
const std::string kBase = "name = x\nprocess = ff\nvdd = 1.56\ntemperature = -40\nkit_corner = ff_n40C_1v56\n";
}

TEST(CornerModels, DefaultIsContinuous) {
  EXPECT_EQ(CornerReader::parse(kBase, "x.corner").models, "continuous");
  EXPECT_EQ(CornerReader::read(test::sourceDir() + "/corners/ff_n40C_1v56.corner").models, "continuous");
}

TEST(CornerModels, DiscreteAndItsLibrary) {
  Corner c = CornerReader::parse(kBase + "models = discrete\n", "x.corner");
  EXPECT_EQ(c.models, "discrete");
  FlowPaths p;
  p.pdkRoot = "/kit";
  EXPECT_EQ(p.modelLibFor("continuous"), "/kit/sky130A/libs.tech/combined/sky130.lib.spice");
  EXPECT_EQ(p.modelLibFor("continuous"), p.modelLib());
  EXPECT_EQ(p.modelLibFor("discrete"), "/kit/sky130A/libs.tech/ngspice/sky130.lib.spice");
  // Both libraries are in the installed kit, with the process sections the corners name.
  FlowPaths kit = FlowPaths::fromEnvironment(test::testCache());
  for (const std::string models : {"continuous", "discrete"}) {
    std::string text;
    ASSERT_TRUE(readFile(kit.modelLibFor(models), text)) << kit.modelLibFor(models);
    for (const char* section : {"tt", "ff", "ss", "sf", "fs"})
      EXPECT_NE(text.find(std::string("\n.lib ") + section + "\n"), std::string::npos) << models << " " << section;
  }
}

TEST(CornerModels, UnknownIsAnError) {
  try {
    CornerReader::parse(kBase + "models = foundry\n", "x.corner");
    FAIL() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.code(), 3200);
    EXPECT_EQ(e.line(), "JS-3200 x.corner:6: models must be continuous or discrete, not 'foundry'");
  }
}
