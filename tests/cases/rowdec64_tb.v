// every address with EN high and low against the behavioural model; prints the count of wrong wordlines
`timescale 1ns / 1ps
module rowdec64_tb;
    reg [5:0] address;
    reg enable;
    wire [63:0] wordlines;
    integer errors = 0;
    integer value;
    integer row;

    rowdec64 dut (
        .A0(address[0]), .A1(address[1]), .A2(address[2]), .A3(address[3]), .A4(address[4]), .A5(address[5]),
        .EN(enable),
        .WL0(wordlines[0]), .WL1(wordlines[1]), .WL2(wordlines[2]), .WL3(wordlines[3]),
        .WL4(wordlines[4]), .WL5(wordlines[5]), .WL6(wordlines[6]), .WL7(wordlines[7]),
        .WL8(wordlines[8]), .WL9(wordlines[9]), .WL10(wordlines[10]), .WL11(wordlines[11]),
        .WL12(wordlines[12]), .WL13(wordlines[13]), .WL14(wordlines[14]), .WL15(wordlines[15]),
        .WL16(wordlines[16]), .WL17(wordlines[17]), .WL18(wordlines[18]), .WL19(wordlines[19]),
        .WL20(wordlines[20]), .WL21(wordlines[21]), .WL22(wordlines[22]), .WL23(wordlines[23]),
        .WL24(wordlines[24]), .WL25(wordlines[25]), .WL26(wordlines[26]), .WL27(wordlines[27]),
        .WL28(wordlines[28]), .WL29(wordlines[29]), .WL30(wordlines[30]), .WL31(wordlines[31]),
        .WL32(wordlines[32]), .WL33(wordlines[33]), .WL34(wordlines[34]), .WL35(wordlines[35]),
        .WL36(wordlines[36]), .WL37(wordlines[37]), .WL38(wordlines[38]), .WL39(wordlines[39]),
        .WL40(wordlines[40]), .WL41(wordlines[41]), .WL42(wordlines[42]), .WL43(wordlines[43]),
        .WL44(wordlines[44]), .WL45(wordlines[45]), .WL46(wordlines[46]), .WL47(wordlines[47]),
        .WL48(wordlines[48]), .WL49(wordlines[49]), .WL50(wordlines[50]), .WL51(wordlines[51]),
        .WL52(wordlines[52]), .WL53(wordlines[53]), .WL54(wordlines[54]), .WL55(wordlines[55]),
        .WL56(wordlines[56]), .WL57(wordlines[57]), .WL58(wordlines[58]), .WL59(wordlines[59]),
        .WL60(wordlines[60]), .WL61(wordlines[61]), .WL62(wordlines[62]), .WL63(wordlines[63]),
        .VDD(), .VSS()
    );

    initial begin
        for (value = 0; value < 128; value = value + 1) begin
            address = value[5:0];
            enable = value[6];
            #1;
            for (row = 0; row < 64; row = row + 1)
                if (wordlines[row] !== (enable && address == row))
                    errors = errors + 1;
        end
        $display("errors = %0d", errors);
        $finish;
    end
endmodule
