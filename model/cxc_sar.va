`include "disciplines.vams"

// static converter: the search on the analog weights, the code on the digital ones
// (defaults: an ideal ladder at r_nom, scaled so that b2 to b10 give 255)
module cxc_sar(vin, code);
    inout vin, code;
    electrical vin, code;

    parameter real a0 = 0.226028 from (0:inf);
    parameter real a1 = 0.423022 from (0:inf);
    parameter real a2 = 0.791707 from (0:inf);
    parameter real a3 = 1.48172 from (0:inf);
    parameter real a4 = 2.77311 from (0:inf);
    parameter real a5 = 5.19002 from (0:inf);
    parameter real a6 = 9.71337 from (0:inf);
    parameter real a7 = 18.1791 from (0:inf);
    parameter real a8 = 34.023 from (0:inf);
    parameter real a9 = 63.6757 from (0:inf);
    parameter real a10 = 119.172 from (0:inf);
    parameter real d0 = 0.226028 from (0:inf);
    parameter real d1 = 0.423022 from (0:inf);
    parameter real d2 = 0.791707 from (0:inf);
    parameter real d3 = 1.48172 from (0:inf);
    parameter real d4 = 2.77311 from (0:inf);
    parameter real d5 = 5.19002 from (0:inf);
    parameter real d6 = 9.71337 from (0:inf);
    parameter real d7 = 18.1791 from (0:inf);
    parameter real d8 = 34.023 from (0:inf);
    parameter real d9 = 63.6757 from (0:inf);
    parameter real d10 = 119.172 from (0:inf);
    parameter integer lowest = 0 from [0:10];
    parameter integer truncate = 0 from [0:1];

    real x, level, sum, out;

    analog begin
        x = V(vin);
        level = 0.0;
        sum = 0.0;

        // unrolled, because openvaf 23.5 crashes on a loop over a case of the bits
        if (lowest <= 10 && x >= level + a10) begin
            level = level + a10;
            sum = sum + d10;
        end
        if (lowest <= 9 && x >= level + a9) begin
            level = level + a9;
            sum = sum + d9;
        end
        if (lowest <= 8 && x >= level + a8) begin
            level = level + a8;
            sum = sum + d8;
        end
        if (lowest <= 7 && x >= level + a7) begin
            level = level + a7;
            sum = sum + d7;
        end
        if (lowest <= 6 && x >= level + a6) begin
            level = level + a6;
            sum = sum + d6;
        end
        if (lowest <= 5 && x >= level + a5) begin
            level = level + a5;
            sum = sum + d5;
        end
        if (lowest <= 4 && x >= level + a4) begin
            level = level + a4;
            sum = sum + d4;
        end
        if (lowest <= 3 && x >= level + a3) begin
            level = level + a3;
            sum = sum + d3;
        end
        if (lowest <= 2 && x >= level + a2) begin
            level = level + a2;
            sum = sum + d2;
        end
        if (lowest <= 1 && x >= level + a1) begin
            level = level + a1;
            sum = sum + d1;
        end
        if (lowest <= 0 && x >= level + a0) begin
            level = level + a0;
            sum = sum + d0;
        end

        if (truncate == 1)
            out = floor(sum);
        else
            out = floor(sum + 0.5);
        out = min(max(out, 0.0), 255.0);
        V(code) <+ out;
    end
endmodule
