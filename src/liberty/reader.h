// Reading Liberty text into the model (bison/flex grammar in parser.y and lexer.l).
#pragma once
#include <string>

#include "liberty/model.h"

namespace sileak::liberty {

// The file's one top-level group (normally `library`), with the file's comments around it in
// Group::before/after. A file starting with the gzip magic (1f 8b) is inflated first, whatever its name.
// Comments keep their file order among items. The few written inside an item are placed next to it:
// inside an attribute (e.g. `area : 1 /* um2 */ ;` or inside its list), just after it; inside a group's
// header or between it and its '{', just before the group.
// Throws ParseError "FILE:LINE:COL: message" (missing file, a path that is not a regular file such as a
// folder, empty file, unclosed group, bad string, stray token, truncated file); nothing is half-returned.
// Attributes and groups carry the line and column where they were read (Attribute, Group). A UTF-8
// byte-order mark at the start is skipped and named in the top group's notes.
Group parse_file(const std::string& path);
Group parse_string(const std::string& text, const std::string& source_name);

}  // namespace sileak::liberty
