source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$env(PWD)/cells
set netlist_dir $env(PWD)/build/xschem
