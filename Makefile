# Yamtick build, benches and sign-off

BUILD := $(CURDIR)/build
CONFIG := signoff/yamtick.toml

.PHONY: all tools cosim loop test tool-tests signoff clean

all: loop

tools:
	$(MAKE) -C tools BUILD=$(BUILD)/tools

cosim:
	benches/cosim/build.sh $(BUILD)/cosim

# closed loop at the typical corner
loop: tools cosim
	signoff sim $(CONFIG) loop --corner tt

tool-tests:
	$(MAKE) -C tools BUILD=$(BUILD)/tools test

# the tool tests, then every sign-off check; the pending list is printed whatever the verdict
test: tools cosim tool-tests
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
