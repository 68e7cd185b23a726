// {{ name }}, rendered by rowdec from templates/rowdec64.v.j2
// WL[k] is high exactly when EN is high and A equals k
module {{ name }} (
{% for bit in range(bits) %}
    input  wire A{{ bit }},
{% endfor %}
    input  wire EN,
{% for row in range(rows) %}
    output wire WL{{ row }},
{% endfor %}
    inout  wire VDD,
    inout  wire VSS
);

    wire [{{ bits - 1 }}:0] address = { {%- for bit in range(bits - 1, -1, -1) %}A{{ bit }}{{ ", " if bit else "" }}{% endfor -%} };

{% for row in range(rows) %}
    assign WL{{ row }} = EN & (address == {{ bits }}'d{{ row }});
{% endfor %}

endmodule
