// Deck templates are files under decks/; this fills their {{NAME}} slots.
#pragma once
#include <map>
#include <string>

namespace js {

class TemplateText {
public:
  // Reads decks/<name> from the template directory (useTemplateDir, else
  // the decks/ of the source tree the binary was built from).  Throws
  // FlowError 503 if unreadable.
  static TemplateText load(const std::string& name);
  explicit TemplateText(std::string text, std::string name = "<text>")
      : text_(std::move(text)), name_(std::move(name)) {}

  // Replaces every {{KEY}}; throws FlowError 502 naming the template and the
  // slot if a slot is left unfilled or a key is unknown to the template.
  std::string fill(const std::map<std::string, std::string>& values) const;
  const std::string& text() const { return text_; }

  static std::string templateDir();
  // The whole process reads its templates from `dir` (characterise --decks:
  // a study copy of decks/ with a template changed).  "" = back to the default.
  static void useTemplateDir(const std::string& dir);

private:
  std::string text_;
  std::string name_;
};

}  // namespace js
