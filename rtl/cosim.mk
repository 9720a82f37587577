COSIM_SOURCES := rtl/trim_search.sv rtl/trim_search_cosim.sv

.PHONY: cosim

cosim: build/cosim/trim_search.so

# vlnggen names the library after its first .v argument and builds in the current folder.
# It exits 0 when Verilator fails, so the library itself is checked.
build/cosim/trim_search.so: $(COSIM_SOURCES) rtl/cosim.mk
	rm -rf build/cosim
	mkdir -p build/cosim
	cat $(COSIM_SOURCES) > build/cosim/trim_search.v
	cd build/cosim && ngspice vlnggen -- --top-module trim_search_cosim trim_search.v > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "vlnggen built no $@"; exit 1; }
