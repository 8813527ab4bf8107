// Parser tests on the hand-written snippets in tests/cases/liberty.
#include <gtest/gtest.h>

#include "liberty/LibertyParser.h"
#include "util/Error.h"

namespace js {
namespace {

std::string casePath(const std::string& name) {
  return std::string(JS_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

// Runs f, expects a FlowError and returns it (code/where checked by caller).
template <class F>
FlowError expectFlowError(F f) {
  try {
    f();
  } catch (const FlowError& e) {
    return e;
  }
  ADD_FAILURE() << "no FlowError thrown";
  return FlowError(0, "", "");
}

TEST(LibertyParser, GroupsAndAttributes) {
  auto lib = LibertyParser::parseFile(casePath("groups.lib"));
  EXPECT_EQ(lib->type, "library");
  ASSERT_EQ(lib->names.size(), 1u);
  EXPECT_EQ(lib->names[0], "demo");
  EXPECT_EQ(lib->line, 2);
  EXPECT_EQ(lib->value("time_unit"), "1ns");
  EXPECT_EQ(lib->value("nom_voltage"), "1.80");
  EXPECT_EQ(lib->value("missing", "fb"), "fb");

  const LibertyAttribute* def = lib->attribute("define");
  ASSERT_NE(def, nullptr);
  EXPECT_TRUE(def->complex);
  EXPECT_EQ(def->values, (std::vector<std::string>{"my_attr", "cell", "string"}));
  EXPECT_EQ(def->line, 3);

  const LibertyAttribute* cap = lib->attribute("capacitive_load_unit");
  ASSERT_NE(cap, nullptr);
  EXPECT_EQ(cap->values, (std::vector<std::string>{"1.0", "pf"}));
  EXPECT_FALSE(lib->attribute("time_unit")->complex);

  auto cells = lib->children("cell");
  ASSERT_EQ(cells.size(), 2u);
  EXPECT_EQ(cells[0]->names[0], "inv_1");
  EXPECT_EQ(cells[1]->names[0], "buf_1");
  EXPECT_EQ(cells[1]->value("area"), "3.75");
  EXPECT_EQ(cells[0]->line, 8);

  const LibertyGroup* y = cells[0]->child("pin", "Y");
  ASSERT_NE(y, nullptr);
  EXPECT_EQ(y->value("function"), "!A");
  EXPECT_EQ(y->line, 14);
  auto timings = y->children("timing");
  ASSERT_EQ(timings.size(), 1u);
  EXPECT_TRUE(timings[0]->names.empty());
  EXPECT_EQ(timings[0]->value("related_pin"), "A");
  EXPECT_EQ(timings[0]->value("timing_sense"), "negative_unate");
  EXPECT_EQ(timings[0]->attribute("timing_sense")->line, 19);
  EXPECT_EQ(cells[0]->child("pin", "A")->value("capacitance"), "0.002");
  EXPECT_EQ(cells[0]->child("pin", "Z"), nullptr);
}

TEST(LibertyParser, Comments) {
  auto lib = LibertyParser::parseFile(casePath("comments.lib"));
  EXPECT_EQ(lib->line, 4);
  EXPECT_EQ(lib->names[0], "c");
  ASSERT_EQ(lib->attributes.size(), 4u);
  EXPECT_EQ(lib->value("a"), "1");
  EXPECT_EQ(lib->value("b"), "x/y");
  EXPECT_EQ(lib->attribute("b")->line, 6);
  EXPECT_EQ(lib->value("c"), "2");
  EXPECT_EQ(lib->attribute("c")->line, 8);
  EXPECT_EQ(lib->value("d"), "has /* no comment */ inside");
}

TEST(LibertyParser, ContinuationLines) {
  auto lib = LibertyParser::parseFile(casePath("continuation.lib"));
  const LibertyAttribute* v = lib->attribute("values");
  ASSERT_NE(v, nullptr);
  EXPECT_EQ(v->line, 8);
  ASSERT_EQ(v->values.size(), 2u);
  EXPECT_EQ(LibertyParser::parseNumberList(v->values[1]), (std::vector<double>{0.4, 0.5, 0.6}));
  EXPECT_EQ(lib->value("long_attr"), "42");
  EXPECT_EQ(lib->attribute("long_attr")->line, 10);
  // Lines after the continuations are still counted.
  EXPECT_EQ(lib->attribute("after")->line, 12);
  const LibertyGroup* t = lib->child("lu_table_template", "t2");
  ASSERT_NE(t, nullptr);
  EXPECT_EQ(t->value("index_2"), "1, 2, 3");
}

TEST(LibertyParser, MissingSemicolonsTolerated) {
  auto lib = LibertyParser::parseFile(casePath("nosemicolon.lib"));
  EXPECT_EQ(lib->value("a"), "1");
  EXPECT_EQ(lib->value("b"), "two");
  ASSERT_NE(lib->attribute("technology"), nullptr);
  EXPECT_EQ(lib->attribute("technology")->values, (std::vector<std::string>{"cmos"}));
  EXPECT_EQ(lib->value("c"), "A & B");
  const LibertyGroup* g = lib->child("group_x", "g");
  ASSERT_NE(g, nullptr);
  EXPECT_EQ(g->value("d"), "4");
}

TEST(LibertyParser, SyntaxErrorHasLine) {
  std::string path = casePath("syntax_error.lib");
  FlowError e = expectFlowError([&] { LibertyParser::parseFile(path); });
  EXPECT_EQ(e.code(), 302);
  EXPECT_EQ(e.where(), path + ":4");
  EXPECT_NE(std::string(e.what()).find("area"), std::string::npos);
}

TEST(LibertyParser, UnclosedGroupPointsAtItsStart) {
  std::string path = casePath("unclosed.lib");
  FlowError e = expectFlowError([&] { LibertyParser::parseFile(path); });
  EXPECT_EQ(e.code(), 308);
  EXPECT_EQ(e.where(), path + ":3");
}

TEST(LibertyParser, UnterminatedComment) {
  std::string path = casePath("unterminated_comment.lib");
  FlowError e = expectFlowError([&] { LibertyParser::parseFile(path); });
  EXPECT_EQ(e.code(), 303);
  EXPECT_EQ(e.where(), path + ":3");
}

TEST(LibertyParser, ErrorsFromText) {
  FlowError e = expectFlowError([] { LibertyParser::parseText("lib (x) {\n a : 1;\n b : ;\n}\n", "t.lib"); });
  EXPECT_EQ(e.code(), 302);
  EXPECT_EQ(e.where(), "t.lib:3");
  e = expectFlowError([] { LibertyParser::parseText("lib (x) {\n}\n}\n", "t.lib"); });
  EXPECT_EQ(e.where(), "t.lib:3");
  e = expectFlowError([] { LibertyParser::parseText("lib (x) {\n s : \"abc;\n}\n", "t.lib"); });
  EXPECT_EQ(e.code(), 306);
  EXPECT_EQ(e.where(), "t.lib:2");
  e = expectFlowError([] { LibertyParser::parseFile("/nonexistent/x.lib"); });
  EXPECT_EQ(e.code(), 301);
}

TEST(LibertyParser, NumberList) {
  EXPECT_EQ(LibertyParser::parseNumberList("0.01, 0.02"), (std::vector<double>{0.01, 0.02}));
  EXPECT_EQ(LibertyParser::parseNumberList(" 1e-3 ,-2,3.5 "), (std::vector<double>{1e-3, -2, 3.5}));
  EXPECT_TRUE(LibertyParser::parseNumberList("").empty());
  FlowError e = expectFlowError([] { LibertyParser::parseNumberList("1, x2", "f.lib:7"); });
  EXPECT_EQ(e.code(), 305);
  EXPECT_EQ(e.where(), "f.lib:7");
  expectFlowError([] { LibertyParser::parseNumberList("1, 2abc"); });
}

}  // namespace
}  // namespace js
