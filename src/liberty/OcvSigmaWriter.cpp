#include "liberty/OcvSigmaWriter.h"

#include <cctype>
#include <cstdio>
#include <regex>
#include <sstream>
#include <vector>

#include "util/Error.h"

namespace js {

namespace {


std::string g7(double v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.7g", v);
  return b;
}

// Every number inside double quotes on a values line, scaled.
std::string scaleValues(const std::string& line, double f) {
  std::string out;
  bool inQuote = false;
  std::string token;
  auto flush = [&]() {
    if (token.empty()) return;
    out += g7(std::stod(token) * f);
    token.clear();
  };
  for (char c : line) {
    if (c == '"') {
      flush();
      inQuote = !inQuote;
      out += c;
    } else if (inQuote && (std::isdigit(static_cast<unsigned char>(c)) || c == '.' || c == '-' || c == '+' ||
                           c == 'e' || c == 'E')) {
      token += c;
    } else {
      flush();
      out += c;
    }
  }
  flush();
  return out;
}

std::string trimmed(const std::string& s) {
  size_t a = s.find_first_not_of(" \t"), b = s.find_last_not_of(" \t\r");
  return a == std::string::npos ? "" : s.substr(a, b - a + 1);
}

}  // namespace

std::string OcvSigmaWriter::write(const std::string& text, const std::map<OcvKey, double>& ratios,
                                  const std::string& libraryName, size_t* tablesOut) {
  static const std::regex libRe(R"re(^library\s*\(\s*"?([^")]+)"?\s*\)\s*\{)re");
  static const std::regex cellRe(R"re(^\s*cell\s*\(\s*"?([^")]+)"?\s*\)\s*\{)re");
  static const std::regex pinRe(R"re(^\s*pin\s*\(\s*"?([^")]+)"?\s*\)\s*\{)re");
  static const std::regex relRe(R"re(^\s*related_pin\s*:\s*"?([^";]+)"?\s*;)re");
  static const std::regex tableRe(R"re(^(\s*)(cell_rise|cell_fall|rise_transition|fall_transition)\s*\(\s*"?([^")]*)"?\s*\)\s*\{\s*$)re");
  static const std::regex templateRe(R"re(^(\s*)lu_table_template\s*\(\s*"?([^")]*)"?\s*\)\s*\{)re");
  static const std::regex indexRe(R"re(^\s*(index_[12])\s*\((.*)\)\s*;)re");
  std::istringstream in(text);
  std::vector<std::string> lines;
  for (std::string l; std::getline(in, l);) lines.push_back(l);

  // The variable lines of every lu_table_template.
  std::map<std::string, std::vector<std::string>> templateVars;
  for (size_t i = 0; i < lines.size(); ++i) {
    std::smatch m;
    if (!std::regex_search(lines[i], m, templateRe)) continue;
    std::string name = m[2], indent = m[1];
    for (size_t k = i + 1; k < lines.size() && lines[k] != indent + "}"; ++k)
      if (lines[k].find("variable_") != std::string::npos) templateVars[name].push_back(trimmed(lines[k]));
  }

  // OpenSTA 3.1 takes a sigma table's axes from its template only (index_1/2
  // inside an ocv_sigma group leave axes without a variable and stop the
  // POCV delay calculation), so every index grid gets a template of its own.
  std::map<std::string, std::string> gridTemplate;   // template|index_1|index_2 -> name
  std::ostringstream templates;
  std::ostringstream out;
  std::string cell, pin, related;
  size_t tables = 0;
  bool renamed = false;
  std::vector<std::string> body;   // output lines after the header
  std::vector<std::string> header;
  bool inCells = false;
  for (size_t i = 0; i < lines.size(); ++i) {
    const std::string& l = lines[i];
    std::smatch m;
    std::vector<std::string>& dst = inCells ? body : header;
    if (!renamed && std::regex_search(l, m, libRe)) {
      dst.push_back("library (\"" + libraryName + "\") {");
      renamed = true;
      continue;
    }
    if (std::regex_search(l, m, cellRe)) {
      inCells = true;
      cell = m[1], pin.clear(), related.clear();
    } else if (std::regex_search(l, m, pinRe)) pin = m[1], related.clear();
    else if (std::regex_search(l, m, relRe)) related = m[1];
    (inCells ? body : header).push_back(l);
    if (!std::regex_match(l, m, tableRe)) continue;
    std::string indent = m[1], table = m[2], tmpl = m[3];
    size_t end = i + 1;
    while (end < lines.size() && lines[end] != indent + "}") ++end;
    if (end == lines.size()) throw FlowError(2231, cell + " " + pin, table + " group never closes");
    auto it = ratios.find({cell, pin, related, table});
    if (it == ratios.end())
      throw FlowError(2230, cell, "no sigma/mu for " + table + " of " + related + " -> " + pin);
    std::string index1, index2;
    for (size_t k = i + 1; k < end; ++k) {
      std::smatch im;
      if (std::regex_search(lines[k], im, indexRe)) (im[1] == "index_1" ? index1 : index2) = im[2];
    }
    if (index1.empty() || index2.empty() || !templateVars.count(tmpl))
      throw FlowError(2232, cell + " " + pin, table + " without index_1, index_2 or a known template");
    std::string key = tmpl + "|" + index1 + "|" + index2;
    auto g = gridTemplate.find(key);
    if (g == gridTemplate.end()) {
      std::string name = "ocv_" + tmpl + "_g" + std::to_string(gridTemplate.size());
      g = gridTemplate.emplace(key, name).first;
      templates << "  lu_table_template (\"" << name << "\") {\n";
      for (const auto& v : templateVars[tmpl]) templates << "    " << v << "\n";
      templates << "    index_1 (" << index1 << ");\n    index_2 (" << index2 << ");\n  }\n";
    }
    for (size_t k = i + 1; k <= end; ++k) body.push_back(lines[k]);
    body.push_back(indent + "ocv_sigma_" + table + " (\"" + g->second + "\") {");
    body.push_back(indent + "  sigma_type : early_and_late;");
    bool continuing = false;   // inside the values ( ... ); attribute
    for (size_t k = i + 1; k < end; ++k) {
      const std::string& b = lines[k];
      if (b.find("values") != std::string::npos) continuing = true;
      if (continuing) body.push_back(scaleValues(b, it->second));
      if (continuing && b.find(");") != std::string::npos) continuing = false;
    }
    body.push_back(indent + "}");
    ++tables;
    i = end;
  }
  if (!renamed) throw FlowError(2233, "liberty", "no library group");
  for (const auto& l : header) out << l << "\n";
  out << "  /* Templates of the ocv_sigma_* tables: one per index grid (written by OcvSigmaWriter) */\n"
      << templates.str();
  for (const auto& l : body) out << l << "\n";
  if (tablesOut) *tablesOut = tables;
  return out.str();
}

}  // namespace js
