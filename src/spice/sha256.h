#pragma once

#include <cstddef>
#include <cstdint>
#include <string>

namespace ec::spice {

// FIPS 180-4 SHA-256, fed in pieces.
class Sha256 {
public:
    Sha256();
    void update(const void* data, size_t size);
    void update(const std::string& text) { update(text.data(), text.size()); }
    std::string hexDigest();  // ends the hash

private:
    void compress(const uint8_t* block);

    uint32_t state_[8];
    uint8_t buffer_[64];
    size_t buffered_ = 0;
    uint64_t totalBytes_ = 0;
};

std::string sha256Hex(const std::string& data);

}  // namespace ec::spice
