model/lane_params.sv
model/lane_model.sv
