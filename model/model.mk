# ------------------------------------------------------------------
# model.mk  records of the real-number model
# ------------------------------------------------------------------

MODEL_CORNERS := tt ss_cold ff_hot
MODEL_RECORDS := gpon starts density reference ageing fast
MODEL_SOURCES := rtl/apc_ctrl.sv model/rodapc_model.sv model/model_tb.sv

.PHONY: model-records

# Every record at every corner, in build/model_records/CORNER/.
model-records: $(foreach corner,$(MODEL_CORNERS),$(foreach record,$(MODEL_RECORDS),\
	build/model_records/$(corner)/model_$(record).csv))

# ------------------------------------------------------------------
# Parameters from the model bench
# ------------------------------------------------------------------

# signoff sim exits 1 when a model row is missed, and the records are
# still wanted then, so only a missing parameter file stops make. The old
# folder goes first, because signoff refuses one that holds files it did
# not write, and the old parameter file would then pass for a new one.
define model_params
build/signoff/model_$(1)/spec/model/$(1)/model.params: $(MODEL_SOURCES) benches/model.py measure/model.py
	rm -rf build/signoff/model_$(1)
	-signoff sim signoff/rodapc.toml model --corner $(1) --out build/signoff/model_$(1)
	test -f $$@
endef

$(foreach corner,$(MODEL_CORNERS),$(eval $(call model_params,$(corner))))

# ------------------------------------------------------------------
# Records
# ------------------------------------------------------------------

define model_record
build/model_records/$(1)/model_$(2).csv: build/signoff/model_$(1)/spec/model/$(1)/model.params \
		model/records.py $(MODEL_SOURCES)
	python3 model/records.py $(2) $$< $$(@D)
endef

$(foreach corner,$(MODEL_CORNERS),$(foreach record,$(MODEL_RECORDS),\
	$(eval $(call model_record,$(corner),$(record)))))
