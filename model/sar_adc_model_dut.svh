// Model under test

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    real        vin = 0.0;
    logic       comp;
    logic       sample;
    logic       top_en;
    logic [4:0] ref_en;
    logic [4:0] gnd_en;
    logic       sub_en;
    logic [7:0] tap_en;
    logic [7:0] data;
    logic       ready;

    sar_adc_model model (
        .clk, .rst_n, .vin, .comp, .sample, .top_en, .ref_en, .gnd_en,
        .sub_en, .tap_en, .data, .ready
    );

    always #(HALF_PERIOD) clk = !clk;
