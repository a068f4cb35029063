fn main() {
    eprintln!("padtab: no command yet");
    std::process::exit(2);
}
