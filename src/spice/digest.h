#pragma once

#include <cstddef>
#include <string>

struct evp_md_ctx_st;

namespace ec::spice {

// SHA-256 from OpenSSL's libcrypto, fed in pieces. A failing libcrypto call throws Error.
class Sha256 {
public:
    Sha256();
    ~Sha256();
    Sha256(const Sha256&) = delete;
    Sha256& operator=(const Sha256&) = delete;

    void update(const void* data, size_t size);
    void update(const std::string& text) { update(text.data(), text.size()); }
    std::string hexDigest();  // ends the hash

private:
    evp_md_ctx_st* context_ = nullptr;
    bool ended_ = false;
};

std::string sha256Hex(const std::string& data);

}  // namespace ec::spice
