BUILD ?= build
CHECK_BUILD ?= build-check
# nproc follows OMP_NUM_THREADS, which signoff sets to 1 for the copies that it builds for faults
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
PACKAGES = cmake g++ make patch ccache libeigen3-dev libgtest-dev libtomlplusplus-dev libcli11-dev
BLOCKNETCAP = $(BUILD)/src/app/blocknetcap

# ccache with its base folder at the tree's root hashes paths relative to it, so a copy of the tree
# (each planted fault of signoff builds one) compiles only the files its patch touches
CCACHE := $(shell command -v ccache 2>/dev/null)
ifneq ($(CCACHE),)
LAUNCHER = -DCMAKE_CXX_COMPILER_LAUNCHER=$(CCACHE)
export CCACHE_BASEDIR = $(CURDIR)
export CCACHE_NOHASHDIR = 1
# one cache folder for the tree and its copies, which may run with another HOME
export CCACHE_DIR ?= /var/tmp/blocknetcap-ccache-$(shell id -u)
endif

# the CI sample of the own driver Liberty; reference results are cached outside the tree, in one
# folder for the tree and the copies that signoff builds
LIBERTY_CELLS = sg13g2_dfrbp_1,sg13g2_dlhq_1
LIBERTY_CORNERS = typ_1p20V_25C slow_1p08V_125C
export BLOCKNETCAP_CACHE ?= /var/tmp/blocknetcap-reference-$(shell id -u)

.PHONY: all deps build check run test unit liberty signoff release clean

all: build

# installing needs root; elsewhere the missing packages are named and the target fails
deps:
	@missing=$$(for p in $(PACKAGES); do dpkg-query -W -f='$${Status}\n' $$p 2>/dev/null | grep -q '^install ok installed' || echo $$p; done); \
	if [ -n "$$missing" ]; then \
		if [ "$$(id -u)" = 0 ]; then \
			apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
		else \
			echo "missing Debian packages: $$missing (apt-get install them as root)"; exit 1; \
		fi; \
	fi

# a build folder copied along with the tree belongs to the old path and is made again
define fresh_folder
	@if [ -f $(1)/CMakeCache.txt ] && ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' $(1)/CMakeCache.txt; then \
		echo "$(1) was configured for another tree, so it is made again"; rm -rf $(1); \
	fi
endef

build:
	$(call fresh_folder,$(BUILD))
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release $(LAUNCHER)
	cmake --build $(BUILD) -j $(JOBS)

# the unit tests again with assertions on, under AddressSanitizer and UndefinedBehaviorSanitizer;
# every report ends its process with an error, and -O1 keeps the run short
SANITIZE = -fsanitize=address,undefined -fno-sanitize-recover=all -fno-omit-frame-pointer
SANITIZER_OPTIONS = ASAN_OPTIONS=detect_leaks=1:check_initialization_order=1:strict_init_order=1 \
	UBSAN_OPTIONS=print_stacktrace=1 LSAN_OPTIONS=suppressions=$(CURDIR)/tests/sanitizer/lsan.supp

check:
	$(call fresh_folder,$(CHECK_BUILD))
	cmake -S . -B $(CHECK_BUILD) $(LAUNCHER) -DCMAKE_BUILD_TYPE=Debug -DCMAKE_CXX_FLAGS_DEBUG="-O1 -g" \
		-DCMAKE_CXX_FLAGS="$(SANITIZE)" -DCMAKE_EXE_LINKER_FLAGS="$(SANITIZE)"
	cmake --build $(CHECK_BUILD) -j $(JOBS)
	$(SANITIZER_OPTIONS) ctest --test-dir $(CHECK_BUILD) -j $(JOBS) --output-on-failure

run: deps build
	$(BLOCKNETCAP) table --routing-widths

unit: build
	ctest --test-dir $(BUILD) -j $(JOBS) --output-on-failure

liberty: build
	@for corner in $(LIBERTY_CORNERS); do \
		$(BLOCKNETCAP) characterise --cells $(LIBERTY_CELLS) --corner $$corner --jobs $(JOBS) \
			--output $(BUILD)/liberty/blocknetcap_$$corner.lib || exit 1; \
	done

signoff: build liberty
	signoff run signoff/blocknetcap.toml

test: unit check signoff

# the release set from an empty cache: every rising-edge arc of every sequential cell at every corner
# the kit ships; what cannot run yet is listed in the report and fails the target
release: build
	rm -rf $(BUILD)/release
	BLOCKNETCAP_CACHE=$(CURDIR)/$(BUILD)/release/cache $(BLOCKNETCAP) kit-tables --release \
		--report $(BUILD)/release/kit_tables.md --work $(BUILD)/release/work

clean:
	rm -rf $(BUILD) $(CHECK_BUILD)
