if(TABLE)
    file(REMOVE ${TABLE})
    list(APPEND ARGUMENTS --table ${TABLE})
endif()

execute_process(
    COMMAND ${MEASURE} ${ARGUMENTS}
    RESULT_VARIABLE result
    OUTPUT_VARIABLE output
    ERROR_VARIABLE errors)

if(EXPECT STREQUAL "failure")
    if(NOT result MATCHES "^[1-9][0-9]*$")
        message(FATAL_ERROR "expected a non-zero exit, got '${result}'")
    endif()
    if(NOT output STREQUAL "")
        message(FATAL_ERROR "a failed run printed figures:\n${output}")
    endif()
    if(errors STREQUAL "")
        message(FATAL_ERROR "a failed run gave no message")
    endif()
else()
    if(NOT result EQUAL 0)
        message(FATAL_ERROR "exit '${result}': ${errors}")
    endif()
    if(NOT output STREQUAL EXPECT)
        message(FATAL_ERROR "stdout was\n${output}\nexpected\n${EXPECT}")
    endif()
endif()

if(TABLE)
    file(READ ${TABLE} table)
    if(NOT table STREQUAL TABLE_EXPECT)
        message(FATAL_ERROR "table was\n${table}\nexpected\n${TABLE_EXPECT}")
    endif()
endif()
