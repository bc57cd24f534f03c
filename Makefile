BUILD ?= build
JOBS ?= $(shell nproc)
PACKAGES = cmake g++ make patch libeigen3-dev libgtest-dev libtomlplusplus-dev libcli11-dev
BLOCKNETCAP = $(BUILD)/src/app/blocknetcap

.PHONY: all deps build run test unit signoff clean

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
build:
	@if [ -f $(BUILD)/CMakeCache.txt ] && ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' $(BUILD)/CMakeCache.txt; then \
		echo "$(BUILD) was configured for another tree, so it is made again"; rm -rf $(BUILD); \
	fi
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $(JOBS)

run: deps build
	$(BLOCKNETCAP) table

unit: build
	ctest --test-dir $(BUILD) -j $(JOBS) --output-on-failure

signoff: build
	signoff run signoff/blocknetcap.toml

test: unit signoff

clean:
	rm -rf $(BUILD)
