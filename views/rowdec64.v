// rowdec64, rendered by rowdec from templates/rowdec64.v.j2
// WL[k] is high exactly when EN is high and A equals k
module rowdec64 (
    input  wire A0,
    input  wire A1,
    input  wire A2,
    input  wire A3,
    input  wire A4,
    input  wire A5,
    input  wire EN,
    output wire WL0,
    output wire WL1,
    output wire WL2,
    output wire WL3,
    output wire WL4,
    output wire WL5,
    output wire WL6,
    output wire WL7,
    output wire WL8,
    output wire WL9,
    output wire WL10,
    output wire WL11,
    output wire WL12,
    output wire WL13,
    output wire WL14,
    output wire WL15,
    output wire WL16,
    output wire WL17,
    output wire WL18,
    output wire WL19,
    output wire WL20,
    output wire WL21,
    output wire WL22,
    output wire WL23,
    output wire WL24,
    output wire WL25,
    output wire WL26,
    output wire WL27,
    output wire WL28,
    output wire WL29,
    output wire WL30,
    output wire WL31,
    output wire WL32,
    output wire WL33,
    output wire WL34,
    output wire WL35,
    output wire WL36,
    output wire WL37,
    output wire WL38,
    output wire WL39,
    output wire WL40,
    output wire WL41,
    output wire WL42,
    output wire WL43,
    output wire WL44,
    output wire WL45,
    output wire WL46,
    output wire WL47,
    output wire WL48,
    output wire WL49,
    output wire WL50,
    output wire WL51,
    output wire WL52,
    output wire WL53,
    output wire WL54,
    output wire WL55,
    output wire WL56,
    output wire WL57,
    output wire WL58,
    output wire WL59,
    output wire WL60,
    output wire WL61,
    output wire WL62,
    output wire WL63,
    inout  wire VDD,
    inout  wire VSS
);

    wire [5:0] address = {A5, A4, A3, A2, A1, A0};

    assign WL0 = EN & (address == 6'd0);
    assign WL1 = EN & (address == 6'd1);
    assign WL2 = EN & (address == 6'd2);
    assign WL3 = EN & (address == 6'd3);
    assign WL4 = EN & (address == 6'd4);
    assign WL5 = EN & (address == 6'd5);
    assign WL6 = EN & (address == 6'd6);
    assign WL7 = EN & (address == 6'd7);
    assign WL8 = EN & (address == 6'd8);
    assign WL9 = EN & (address == 6'd9);
    assign WL10 = EN & (address == 6'd10);
    assign WL11 = EN & (address == 6'd11);
    assign WL12 = EN & (address == 6'd12);
    assign WL13 = EN & (address == 6'd13);
    assign WL14 = EN & (address == 6'd14);
    assign WL15 = EN & (address == 6'd15);
    assign WL16 = EN & (address == 6'd16);
    assign WL17 = EN & (address == 6'd17);
    assign WL18 = EN & (address == 6'd18);
    assign WL19 = EN & (address == 6'd19);
    assign WL20 = EN & (address == 6'd20);
    assign WL21 = EN & (address == 6'd21);
    assign WL22 = EN & (address == 6'd22);
    assign WL23 = EN & (address == 6'd23);
    assign WL24 = EN & (address == 6'd24);
    assign WL25 = EN & (address == 6'd25);
    assign WL26 = EN & (address == 6'd26);
    assign WL27 = EN & (address == 6'd27);
    assign WL28 = EN & (address == 6'd28);
    assign WL29 = EN & (address == 6'd29);
    assign WL30 = EN & (address == 6'd30);
    assign WL31 = EN & (address == 6'd31);
    assign WL32 = EN & (address == 6'd32);
    assign WL33 = EN & (address == 6'd33);
    assign WL34 = EN & (address == 6'd34);
    assign WL35 = EN & (address == 6'd35);
    assign WL36 = EN & (address == 6'd36);
    assign WL37 = EN & (address == 6'd37);
    assign WL38 = EN & (address == 6'd38);
    assign WL39 = EN & (address == 6'd39);
    assign WL40 = EN & (address == 6'd40);
    assign WL41 = EN & (address == 6'd41);
    assign WL42 = EN & (address == 6'd42);
    assign WL43 = EN & (address == 6'd43);
    assign WL44 = EN & (address == 6'd44);
    assign WL45 = EN & (address == 6'd45);
    assign WL46 = EN & (address == 6'd46);
    assign WL47 = EN & (address == 6'd47);
    assign WL48 = EN & (address == 6'd48);
    assign WL49 = EN & (address == 6'd49);
    assign WL50 = EN & (address == 6'd50);
    assign WL51 = EN & (address == 6'd51);
    assign WL52 = EN & (address == 6'd52);
    assign WL53 = EN & (address == 6'd53);
    assign WL54 = EN & (address == 6'd54);
    assign WL55 = EN & (address == 6'd55);
    assign WL56 = EN & (address == 6'd56);
    assign WL57 = EN & (address == 6'd57);
    assign WL58 = EN & (address == 6'd58);
    assign WL59 = EN & (address == 6'd59);
    assign WL60 = EN & (address == 6'd60);
    assign WL61 = EN & (address == 6'd61);
    assign WL62 = EN & (address == 6'd62);
    assign WL63 = EN & (address == 6'd63);

endmodule
