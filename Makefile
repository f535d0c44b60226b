# Yamtick build, benches and sign-off

BUILD := $(CURDIR)/build
CONFIG := signoff/yamtick.toml

.PHONY: all tools cosim model loop test tool-tests model-tests signoff clean

all: loop

tools:
	$(MAKE) -C tools BUILD=$(BUILD)/tools

cosim:
	benches/cosim/build.sh $(BUILD)/cosim

model:
	$(MAKE) -C model BUILD=$(BUILD)/model

# closed loop at the typical corner
loop: tools cosim model
	signoff sim $(CONFIG) loop --corner tt

tool-tests:
	$(MAKE) -C tools BUILD=$(BUILD)/tools test

model-tests:
	$(MAKE) -C model BUILD=$(BUILD)/model test

# the tool tests, then every sign-off check; the pending list is printed whatever the verdict
test: tools cosim model tool-tests model-tests
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
