#include "liberty/reader.h"

#include <sys/mman.h>
#include <sys/stat.h>
#include <zlib.h>

#include <cerrno>
#include <cstring>
#include <fstream>
#include <memory>
#include <sstream>

#include "liberty/driver.h"

namespace sileak::liberty {

namespace {

bool blank(const char* t, size_t n) {
    for (size_t i = 0; i < n; ++i) {
        char c = t[i];
        if (c != ' ' && c != '\t' && c != '\r' && c != '\n' && c != '\f' && c != '\v') return false;
    }
    return true;
}

Group parse_buffer(char* text, size_t n, const std::string& source) {
    // skip a byte-order mark
    const bool bom = n >= 3 && std::memcmp(text, "\xEF\xBB\xBF", 3) == 0;
    if (bom) text += 3, n -= 3;
    if (blank(text, n)) throw ParseError(source, 1, 1, "empty file");
    Driver drv(source);
    scan_and_parse(drv, text, n);
    if (bom) drv.root.notes.push_back(source + ": starts with a UTF-8 byte-order mark, read as the file's encoding");
    return std::move(drv.root);
}

Group parse_buffer(std::string& text, const std::string& source) {
    size_t n = text.size();
    text.append(2, '\0');
    return parse_buffer(text.data(), n, source);
}

// from 2 MB up, an anonymous mapping advised for huge pages: in 4 KB pages the kit's 12.8 MB library
// costs some 3,100 page faults to read in (minor faults of the whole parse 10.0k, against 6.9k)
class FileBuffer {
public:
    explicit FileBuffer(size_t n) : n_(n) {
        constexpr size_t huge = size_t(2) << 20;
        if (n >= huge) {
            size_t len = (n + 2 + huge - 1) / huge * huge;
            void* p = mmap(nullptr, len, PROT_READ | PROT_WRITE, MAP_PRIVATE | MAP_ANONYMOUS, -1, 0);
            if (p != MAP_FAILED) {
                madvise(p, len, MADV_HUGEPAGE);  // advice only: failure leaves 4 KB pages
                data_ = static_cast<char*>(p);
                mapped_ = len;
            }
        }
        if (!data_) {
            heap_.reset(new char[n + 2]);
            data_ = heap_.get();
        }
        data_[n] = data_[n + 1] = '\0';
    }
    ~FileBuffer() { release(); }
    void release() {
        if (mapped_) munmap(data_, mapped_);
        mapped_ = 0;
        heap_.reset();
        data_ = nullptr;
    }
    FileBuffer(const FileBuffer&) = delete;
    FileBuffer& operator=(const FileBuffer&) = delete;
    char* data() { return data_; }
    size_t size() const { return n_; }

private:
    size_t n_;
    char* data_ = nullptr;
    size_t mapped_ = 0;
    std::unique_ptr<char[]> heap_;
};

std::string inflate_gzip(const char* raw, size_t raw_size, const std::string& path) {
    z_stream zs{};
    // gzip wrapper, members in turn
    if (inflateInit2(&zs, 16 + MAX_WBITS) != Z_OK) throw ParseError(path, 1, 1, "zlib: cannot start inflate");
    struct End {
        z_stream* z;
        ~End() { inflateEnd(z); }
    } end{&zs};
    std::string out;
    out.reserve(raw_size * 6);
    zs.next_in = reinterpret_cast<Bytef*>(const_cast<char*>(raw));
    zs.avail_in = static_cast<uInt>(raw_size);
    char chunk[1 << 16];
    while (true) {
        zs.next_out = reinterpret_cast<Bytef*>(chunk);
        zs.avail_out = sizeof chunk;
        int rc = inflate(&zs, Z_NO_FLUSH);
        out.append(chunk, sizeof chunk - zs.avail_out);
        if (rc == Z_STREAM_END) {
            if (zs.avail_in == 0) {
                out.reserve(out.size() + 2);  // flex's two NULs
                break;
            }
            if (inflateReset(&zs) != Z_OK) throw ParseError(path, 1, 1, "zlib: cannot read the next gzip member");
            continue;
        }
        if (rc == Z_BUF_ERROR && zs.avail_in == 0)
            throw ParseError(path, 1, 1, "truncated file: gzip data ends before its end marker");
        if (rc != Z_OK)
            throw ParseError(path, 1, 1, std::string("bad gzip data: ") + (zs.msg ? zs.msg : "zlib error"));
    }
    return out;
}

}  // namespace

Group parse_file(const std::string& path) {
    // refuse all but a regular file: a folder opens, and its size reads as a huge number
    struct stat st {};
    if (::stat(path.c_str(), &st) != 0)
        throw ParseError(path, 1, 1, std::string("cannot open file: ") + std::strerror(errno));
    if (!S_ISREG(st.st_mode)) throw ParseError(path, 1, 1, "not a regular file (a folder?)");
    std::ifstream in(path, std::ios::binary);
    if (!in) throw ParseError(path, 1, 1, std::string("cannot open file: ") + std::strerror(errno));
    in.seekg(0, std::ios::end);
    std::streamoff size = in.tellg();
    if (size < 0) throw ParseError(path, 1, 1, "cannot read file (not a regular file?)");
    in.seekg(0, std::ios::beg);
    // read into the scan buffer
    FileBuffer raw(static_cast<size_t>(size));
    if (size > 0 && !in.read(raw.data(), size)) throw ParseError(path, 1, 1, "cannot read file");

    // gzip by its magic
    if (raw.size() >= 2 && static_cast<unsigned char>(raw.data()[0]) == 0x1f &&
        static_cast<unsigned char>(raw.data()[1]) == 0x8b) {
        std::string text = inflate_gzip(raw.data(), raw.size(), path);
        raw.release();
        return parse_buffer(text, path);
    }
    return parse_buffer(raw.data(), raw.size(), path);
}

Group parse_string(const std::string& text, const std::string& source_name) {
    std::string copy;
    copy.reserve(text.size() + 2);  // room for flex's two NULs
    copy = text;
    return parse_buffer(copy, source_name);
}

}  // namespace sileak::liberty
