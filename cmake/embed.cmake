# Lesson netlist, SPEF and constraints built into arrivalcalc

# run as cmake -P, this file writes the generated source
if(CMAKE_SCRIPT_MODE_FILE)
  function(embed_bytes variable path)
    file(READ "${path}" bytes HEX)
    string(REGEX REPLACE "([0-9a-f][0-9a-f])" "0x\\1," bytes "${bytes}")
    set(${variable} "${bytes}" PARENT_SCOPE)
  endfunction()

  embed_bytes(netlist_bytes "${NETLIST}")
  embed_bytes(spef_bytes "${SPEF}")
  embed_bytes(constraints_bytes "${CONSTRAINTS}")
  file(WRITE "${OUTPUT}"
    "#include \"embedded.h\"\n\n"
    "namespace arrivalcalc::lesson {\n\n"
    "extern const char netlist_text[] = {${netlist_bytes}0x00};\n"
    "extern const char spef_text[] = {${spef_bytes}0x00};\n"
    "extern const char constraints_text[] = {${constraints_bytes}0x00};\n\n"
    "}  // namespace arrivalcalc::lesson\n")
  return()
endif()

# include after arrivalcalc_program is defined
set(lesson_netlist ${PROJECT_SOURCE_DIR}/tests/cases/lesson/lwire.v)
set(lesson_spef ${PROJECT_SOURCE_DIR}/tests/cases/lesson/lwire-1000.spef)
set(lesson_constraints ${PROJECT_SOURCE_DIR}/tests/cases/lesson/lwire.sdc)
set(lesson_source ${PROJECT_BINARY_DIR}/generated/lesson_embedded.cpp)

add_custom_command(
  OUTPUT ${lesson_source}
  COMMAND ${CMAKE_COMMAND} -DNETLIST=${lesson_netlist} -DSPEF=${lesson_spef}
          -DCONSTRAINTS=${lesson_constraints} -DOUTPUT=${lesson_source} -P ${CMAKE_CURRENT_LIST_FILE}
  DEPENDS ${lesson_netlist} ${lesson_spef} ${lesson_constraints} ${CMAKE_CURRENT_LIST_FILE}
  COMMENT "Embedding the lesson netlist, SPEF and constraints"
  VERBATIM)

target_sources(arrivalcalc_program PRIVATE ${lesson_source})
target_include_directories(arrivalcalc_program PRIVATE ${PROJECT_SOURCE_DIR}/apps/arrivalcalc)
