use std::fs;
use std::path::Path;
use std::process::{Command, Output};

const BENCH: &str = r#"`timescale 1ns/1ps

module bench;
    reg clk0 = 0, csb0 = 1, web0 = 1, clk1 = 0, csb1 = 1;
    reg [3:0] wmask0 = 4'hf;
    reg [7:0] addr0 = 8'ha5, addr1 = 8'ha5;
    reg [31:0] din0 = 0;
    wire [31:0] dout0, dout1;

    sky130_sram_1kbyte_1rw1r_32x256_8 dut (
        .din0(din0), .addr0(addr0), .addr1(addr1), .csb0(csb0), .csb1(csb1), .web0(web0),
        .clk0(clk0), .clk1(clk1), .wmask0(wmask0), .dout0(dout0), .dout1(dout1));

    task cycle;
        begin
            #5 clk0 = 1; clk1 = 1;
            #1 $display("dout %b %h %h", clk0, dout0, dout1);
            #4 clk0 = 0; clk1 = 0;
            #1 $display("dout %b %h %h", clk0, dout0, dout1);
            #4;
        end
    endtask

    initial begin
        csb0 = 0; web0 = 0; din0 = 32'h55555555; cycle;
        web0 = 1; csb1 = 0; cycle;
        web0 = 0; csb1 = 1; din0 = 32'haaaaaaaa; cycle;
        web0 = 1; csb1 = 0; cycle;
        web0 = 0; csb1 = 1; din0 = 32'h55555555; wmask0 = 4'b0101; cycle;
        web0 = 1; csb1 = 0; cycle;
        csb0 = 1; csb1 = 1; cycle;
        $finish;
    end
endmodule
"#;

fn run(folder: &Path, program: &str, arguments: &[&str]) -> Output {
    let output = Command::new(program)
        .args(arguments)
        .current_dir(folder)
        .output()
        .unwrap_or_else(|error| panic!("{program} did not start: {error}"));
    assert!(output.status.success(), "{program} failed: {}", String::from_utf8_lossy(&output.stderr));
    output
}

#[test]
fn write_read_write_read_on_both_ports() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = root.join("build/verilog").join(format!("bench-{}", std::process::id()));
    fs::create_dir_all(&folder).unwrap();
    fs::write(folder.join("bench.v"), BENCH).unwrap();
    let model = root.join("verilog/sky130_sram_1kbyte_1rw1r_32x256_8.v");

    // Compile and run
    let compiled = run(&folder, "iverilog", &["-g2012", "-Wall", "-o", "bench.vvp", "bench.v", model.to_str().unwrap()]);
    let warnings = String::from_utf8_lossy(&compiled.stderr);
    assert!(warnings.trim().is_empty(), "iverilog warned: {warnings}");
    let ran = run(&folder, "vvp", &["-n", "bench.vvp"]);
    let stdout = String::from_utf8_lossy(&ran.stdout);
    let seen: Vec<&str> = stdout.lines().filter(|line| line.starts_with("dout ")).collect();

    // Levels after each rising and falling edge
    let zero = "00000000";
    let reads = [
        (zero, zero),
        ("55555555", "55555555"),
        (zero, zero),
        ("aaaaaaaa", "aaaaaaaa"),
        (zero, zero),
        ("aa55aa55", "aa55aa55"),
        (zero, zero),
    ];
    let expected: Vec<String> = reads
        .iter()
        .flat_map(|(port0, port1)| [format!("dout 1 {zero} {zero}"), format!("dout 0 {port0} {port1}")])
        .collect();
    assert_eq!(seen, expected, "vvp printed:\n{stdout}");

    // The folder is left behind on a failure for inspection.
    fs::remove_dir_all(&folder).unwrap();
}
