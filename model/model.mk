# Verilog-A receiver model

build/model/%.osdi: model/%.va model/model.mk
	mkdir -p build/model
	openvaf $< -o $@
