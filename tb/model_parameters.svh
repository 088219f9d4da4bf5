// Placeholder of the generated file: ideal model parameters until the model's typical block runs replace them
localparam real MODEL_I0 = 10e-6;
localparam real MODEL_CODE_0 = 15.5;
localparam real MODEL_N = 50;
