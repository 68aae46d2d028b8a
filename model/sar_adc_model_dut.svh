// Model under test

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       calibrate = 1'b0;
    real        vin = 0.0;
    logic       comp;
    logic       sample;
    logic       top_en;
    logic       strobe_hold;
    logic [4:0] ref_en;
    logic [4:0] gnd_en;
    logic       sub_en;
    logic [7:0] tap_en;
    logic [6:0] trim;
    logic [7:0] data;
    logic       ready;

    sar_adc_model model (
        .clk, .rst_n, .calibrate, .vin, .comp, .sample, .top_en, .strobe_hold, .ref_en, .gnd_en,
        .sub_en, .tap_en, .trim, .data, .ready
    );

    always #(HALF_PERIOD) clk = !clk;
