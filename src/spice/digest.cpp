#include "spice/digest.h"

#include "core/error.h"

#include <openssl/err.h>
#include <openssl/evp.h>

namespace ec::spice {

namespace {

[[noreturn]] void fail(const std::string& step)
{
    char reason[256] = "no reason given";
    unsigned long code = ERR_get_error();
    if (code != 0)
        ERR_error_string_n(code, reason, sizeof reason);
    ERR_clear_error();
    throw Error("SHA-256: " + step + " failed in libcrypto (" + reason + ")");
}

}  // namespace

Sha256::Sha256() : context_(EVP_MD_CTX_new())
{
    if (!context_)
        fail("EVP_MD_CTX_new");
    if (EVP_DigestInit_ex(context_, EVP_sha256(), nullptr) != 1) {
        EVP_MD_CTX_free(context_);
        fail("EVP_DigestInit_ex");
    }
}

Sha256::~Sha256()
{
    EVP_MD_CTX_free(context_);
}

void Sha256::update(const void* data, size_t size)
{
    if (ended_)
        throw Error("SHA-256: update after the digest was taken");
    if (EVP_DigestUpdate(context_, data, size) != 1)
        fail("EVP_DigestUpdate");
}

std::string Sha256::hexDigest()
{
    if (ended_)
        throw Error("SHA-256: the digest was already taken");
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    if (EVP_DigestFinal_ex(context_, digest, &length) != 1)
        fail("EVP_DigestFinal_ex");
    ended_ = true;
    if (length != 32)
        throw Error("SHA-256: libcrypto returned " + std::to_string(length) + " bytes, not 32");

    static const char digits[] = "0123456789abcdef";
    std::string hex;
    for (unsigned int i = 0; i < length; ++i) {
        hex += digits[digest[i] >> 4];
        hex += digits[digest[i] & 0xf];
    }
    return hex;
}

std::string sha256Hex(const std::string& data)
{
    Sha256 hash;
    hash.update(data);
    return hash.hexDigest();
}

}  // namespace ec::spice
