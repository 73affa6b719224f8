# Project symbols first, then xschem's own device library
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [info script]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
