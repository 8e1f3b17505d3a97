module bus4 (
    input  wire [3:0] data,
    input  wire       enable,
    output wire [3:0] sense
);

    wire [3:0] bus;

    // drivers
    BUFx10_ASAP7_75t_R driver0 (.A(data[0]), .Y(bus[0]));
    BUFx10_ASAP7_75t_R driver1 (.A(data[1]), .Y(bus[1]));
    BUFx10_ASAP7_75t_R driver2 (.A(data[2]), .Y(bus[2]));
    BUFx10_ASAP7_75t_R driver3 (.A(data[3]), .Y(bus[3]));

    // receivers
    assign sense = ~(bus & {4{enable}});

endmodule
