# cmake -DSOURCE_DIR=... -DOUTPUT=... -DVERSION=... -DBUILD_TYPE=... [-DGIT=...] -P build_info.cmake

set(commit unknown)
if(GIT)
  execute_process(COMMAND "${GIT}" -C "${SOURCE_DIR}" rev-parse --show-toplevel
                  RESULT_VARIABLE rc OUTPUT_VARIABLE top OUTPUT_STRIP_TRAILING_WHITESPACE ERROR_QUIET)
  # a copy of the sources inside another checkout (a test's fresh copy under build/) must not take
  # that checkout's commit, so the work tree has to be the source folder itself
  if(rc EQUAL 0)
    file(REAL_PATH "${top}" top)
    file(REAL_PATH "${SOURCE_DIR}" source)
    if(top STREQUAL source)
      execute_process(COMMAND "${GIT}" -C "${SOURCE_DIR}" rev-parse HEAD
                      RESULT_VARIABLE rc OUTPUT_VARIABLE head OUTPUT_STRIP_TRAILING_WHITESPACE ERROR_QUIET)
      if(rc EQUAL 0 AND head MATCHES "^[0-9a-f]+$")
        execute_process(COMMAND "${GIT}" -C "${SOURCE_DIR}" status --porcelain --untracked-files=no
                        RESULT_VARIABLE rc OUTPUT_VARIABLE changes ERROR_QUIET)
        if(rc EQUAL 0 AND changes STREQUAL "")
          set(commit "${head}")
        elseif(rc EQUAL 0)
          set(commit "${head}-dirty")
        endif()
      endif()
    endif()
  endif()
endif()

set(text "#pragma once\n#define SILEAK_VERSION \"${VERSION}\"\n#define SILEAK_COMMIT \"${commit}\"\n#define SILEAK_BUILD_TYPE \"${BUILD_TYPE}\"\n")

# rewritten only when the text changes, so an unchanged commit recompiles nothing
set(old "")
if(EXISTS "${OUTPUT}")
  file(READ "${OUTPUT}" old)
endif()
if(NOT old STREQUAL text)
  file(WRITE "${OUTPUT}" "${text}")
endif()
