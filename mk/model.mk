.PHONY: model

model: build/rieta_tx.osdi

build/rieta_tx.osdi: model/rieta_tx.va
	mkdir -p build
	openvaf $< -o $@
