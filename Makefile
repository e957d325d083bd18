# eddy-phase build
CELLS := ed_ecrl_buf_x1
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
JOBS ?= $(shell nproc)
PACKAGES := cmake g++ make pkg-config rsync libboost-graph-dev libtomlplusplus-dev nlohmann-json3-dev catch2

BUILD := build
TOOLS := $(BUILD)/cmake
LAYOUT := $(TOOLS)/ed-layout

.PHONY: all packages tools cells views schematics unit signoff test bench review clean

all: cells schematics

# Install the Debian packages that are missing
packages:
	@missing=""; for p in $(PACKAGES); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then echo "packages: installing$$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	else echo "packages: all present"; fi

# Configure afresh where the tree was copied, since CMake's cache holds the old path
tools: packages
	@if [ -f $(TOOLS)/CMakeCache.txt ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(TOOLS)/CMakeCache.txt; then \
	  echo "tools: the tree has moved, configuring afresh"; rm -rf $(TOOLS); fi
	cmake -S . -B $(TOOLS) -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(TOOLS) -j $(JOBS)

# Draw, route and write every cell
cells: tools
	$(LAYOUT) --out $(BUILD) --site-lef $(BUILD)/lef/ed_site.lef $(CELLS:%=cells/%.toml)

# Refresh the committed views from the build; signoff's rebuilt check compares the two
views: cells
	cp $(BUILD)/lef/ed_site.lef $(CELLS:%=$(BUILD)/lef/%.lef) lef/

schematics:
	schematics/netlist.sh $(BUILD)/schematics

unit: tools
	cd $(TOOLS) && ctest --output-on-failure -j $(JOBS)

# The signoff run's last line decides: only SIGNOFF PASS is signed off
signoff: all
	signoff run signoff/ed.toml

test: unit signoff

bench: tools
	tests/bench_layout.sh $(LAYOUT)

# Run the second review's decks on the extracted buffer stage
review: all
	signoff extract signoff/ed.toml ed_ecrl_buf_x1
	tests/review_cases.sh

clean:
	rm -rf $(BUILD)
