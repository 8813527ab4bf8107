// SHA-256 (FIPS 180-4), for cache keys and manifest checksums.
#pragma once
#include <cstdint>
#include <string>

namespace js {

class Sha256 {
public:
  Sha256();
  void update(const std::string& data);
  void update(const unsigned char* data, size_t len);
  std::string hexDigest();   // finalises; call once
  static std::string hex(const std::string& data);

private:
  void block(const unsigned char* p);
  uint32_t state_[8];
  unsigned char buffer_[64];
  size_t bufferLen_ = 0;
  uint64_t totalLen_ = 0;
};

}  // namespace js
