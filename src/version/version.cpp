#include "version/version.h"

#include "build_info.h"

namespace sileak::version {

std::string number() { return SILEAK_VERSION; }

std::string commit() { return SILEAK_COMMIT; }

std::string build_type() { return SILEAK_BUILD_TYPE; }

std::string text() {
    return "sileak " + number() + "\ncommit " + commit() + "\nbuild type " + build_type() + "\n";
}

nlohmann::json stamp() { return {{"version", number()}, {"commit", commit()}}; }

}  // namespace sileak::version
